"""Endpoint error of a code walk after READY."""

from .data import MeasureError, figure, run_dir, run_main
from .wholecircuit import CODE_BITS, check_fullscale, first_release, load, ready_rise, settled_codes

TOP_CODE = 2 ** CODE_BITS - 1


def walk_error_lsb(walk):
    """Worst |VOUT - endpoint line| in LSB over (code, VOUT) pairs holding codes 0 and 255."""
    values = {}
    for code, vout in walk:
        values.setdefault(code, []).append(vout)
    if 0 not in values or TOP_CODE not in values:
        raise MeasureError("the walk lacks code 0 or code 255")
    zero, top = values[0][-1], values[TOP_CODE][-1]
    lsb = (top - zero) / TOP_CODE
    if lsb <= 0:
        raise MeasureError(f"output does not rise with code (LSB {lsb} V)")
    return max(abs(vout - (zero + code * lsb)) / lsb for code, vout in walk)


def main():
    table = load(run_dir() / "function.dat", [f"code{bit}" for bit in range(CODE_BITS)])
    release = first_release(table)
    ready = ready_rise(table, release)
    walk = settled_codes(table, ready)
    print(f"function: release {1e6 * release:.3f} us, READY {1e6 * ready:.3f} us, "
          f"{len(walk)} codes after READY", flush=True)
    for code, vout in walk:
        print(f"function: code {code:3d} VOUT {vout:.5f} V", flush=True)
    top = [vout for code, vout in walk if code == TOP_CODE]
    if not top:
        raise MeasureError("the walk lacks code 255")
    check_fullscale(top[-1])
    figure("err_lsb", walk_error_lsb(walk))


if __name__ == "__main__":
    run_main(main)

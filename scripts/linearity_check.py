"""Own check of the linearity draws that signoff voided."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = 30
LIMIT_LSB = 1.0
DNL_STRETCH_LSB = 0.25
LOOSE = re.compile(r"^\.param loose=1$", re.MULTILINE)
FIGURE = re.compile(r"^(inl|dnl)_lsb = (\S+)$", re.MULTILINE)
# errors that a stopped walk prints, any of which voids a run in signoff
SPICE_ERROR = re.compile(r"timestep too small|simulation\(s\) aborted|^error", re.IGNORECASE | re.MULTILINE)
# A draw under ngspice's own step control takes about 20 CPU-minutes.
TIMEOUT_S = 3600
PRINTING = threading.Lock()


def say(text):
    """Print one whole line, also from the rerun threads."""
    with PRINTING:
        print(text, flush=True)


class CheckError(Exception):
    """An input that cannot be read, or a draw with no value."""


class Draw:
    """One sample's figures and where they come from."""

    def __init__(self, sample, inl=None, dnl=None, source="signoff"):
        self.sample, self.inl, self.dnl, self.source = sample, inl, dnl, source


def signoff_values(out, samples=SAMPLES):
    """The draws of signoff's run folder out, with signoff's INL and DNL where its post-script ran.

    signoff runs the post-script only on a run with no ngspice error, and
    writes no values for a row that has a voided run, so the figures come
    from each run's post.log.
    """
    folder = out / "spec" / "linearity"
    if not folder.is_dir():
        raise CheckError(f"{folder}: missing")
    draws = []
    for sample in range(1, samples + 1):
        run = folder / f"tt_sample_{sample}"
        if not (run / "run.sp").is_file():
            raise CheckError(f"{run / 'run.sp'}: missing")
        post = run / "post.log"
        if not post.is_file():
            draws.append(Draw(sample))
            continue
        try:
            inl, dnl = figures(post.read_text(errors="replace"))
        except CheckError as error:
            raise CheckError(f"{post}: {error}") from None
        draws.append(Draw(sample, inl, dnl))
    return draws


def own_step_control(deck):
    """The deck with the walk's loose step control switched off."""
    edited, count = LOOSE.subn(".param loose=0", deck)
    if count != 1:
        raise CheckError(f"the deck has {count} lines '.param loose=1', one expected")
    return edited


def figures(output):
    """INL and DNL from the post-script's output."""
    found = {}
    for name, text in FIGURE.findall(output):
        try:
            value = float(text)
        except ValueError:
            raise CheckError(f"{name}_lsb is not a number: {text}") from None
        if not math.isfinite(value) or value < 0:
            raise CheckError(f"{name}_lsb is {text}")
        found[name] = value
    if set(found) != {"inl", "dnl"}:
        raise CheckError("the post-script printed no inl_lsb and dnl_lsb")
    return found["inl"], found["dnl"]


def simulate(folder, spice):
    """Run ngspice on folder/run.sp as signoff does; fails on any ngspice error."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice))
    with (folder / "run.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                                stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    text = (folder / "run.log").read_text(errors="replace")
    error = SPICE_ERROR.search(text)
    if result.returncode != 0 or error:
        reason = error.group(0) if error else f"exit code {result.returncode}"
        raise CheckError(f"ngspice: {reason} ({folder / 'run.log'})")


def measure(folder):
    """Run the bench's post-script on folder and return its INL and DNL."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "measure.linearity"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckError(f"post-script: {result.stdout.strip().splitlines()[-1:] or result.returncode}")
    return figures(result.stdout)


def restarted(draw, out, to, read=measure):
    """Measure a voided draw from the record of its own run, which the walk's restarts carried on."""
    source = out / "spec" / "linearity" / f"tt_sample_{draw.sample}"
    folder = to / f"tt_sample_{draw.sample}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # copy the record, never writing into signoff's folder
    for name in ("linearity.dat", "walk.dat"):
        if not (source / name).is_file():
            raise CheckError(f"{source / name}: missing")
        shutil.copy(source / name, folder / name)

    try:
        inl, dnl = read(folder)
    except CheckError as error:
        say(f"linearity_check: sample {draw.sample} has no value from its restarts: {error}")
        return None
    say(f"linearity_check: sample {draw.sample} INL {inl:.4f} LSB, DNL {dnl:.4f} LSB from its restarts")
    return Draw(draw.sample, inl, dnl, "restarts")


def rerun(draw, out, to, run=simulate, read=measure):
    """Rerun one voided draw from signoff's own deck with ngspice's own step control."""
    source = out / "spec" / "linearity" / f"tt_sample_{draw.sample}"
    folder = to / "own_step_control" / f"tt_sample_{draw.sample}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # copy the deck and its cells, same seed and mismatch
    (folder / "run.sp").write_text(own_step_control((source / "run.sp").read_text()))
    for path in source.glob("*.spice"):
        shutil.copy(path, folder / path.name)

    say(f"linearity_check: sample {draw.sample} rerun with the deck's own step control in {folder}")
    try:
        run(folder, out / "spice")
        inl, dnl = read(folder)
    except (CheckError, subprocess.TimeoutExpired) as error:
        say(f"linearity_check: sample {draw.sample} gives no value: {error}")
        return Draw(draw.sample, source="rerun, no value")
    say(f"linearity_check: sample {draw.sample} INL {inl:.4f} LSB, DNL {dnl:.4f} LSB")
    return Draw(draw.sample, inl, dnl, "rerun")


def verdict(draws):
    """The lines to print and whether every draw gave a value within the limit."""
    lines = ["| Sample | INL (LSB) | DNL (LSB) | From |", "|---|---|---|---|"]
    for draw in draws:
        inl = "none" if draw.inl is None else f"{draw.inl:.4f}"
        dnl = "none" if draw.dnl is None else f"{draw.dnl:.4f}"
        lines.append(f"| {draw.sample} | {inl} | {dnl} | {draw.source} |")

    missing = [draw.sample for draw in draws if draw.inl is None]
    over = [draw.sample for draw in draws if draw.inl is not None and max(draw.inl, draw.dnl) > LIMIT_LSB]
    measured = [draw for draw in draws if draw.inl is not None]
    if measured:
        inl = max(measured, key=lambda draw: draw.inl)
        dnl = max(measured, key=lambda draw: draw.dnl)
        lines.append(f"linearity_check: worst INL {inl.inl:.4f} LSB (sample {inl.sample}, {inl.source}), "
                     f"worst DNL {dnl.dnl:.4f} LSB (sample {dnl.sample}, {dnl.source}), "
                     f"over {len(measured)} of {len(draws)} draws")
        lines.append(f"linearity_check: DNL stretch goal of {DNL_STRETCH_LSB} LSB "
                     f"{'met' if dnl.dnl <= DNL_STRETCH_LSB else 'missed'}")
    passed = not missing and not over
    if missing:
        lines.append(f"linearity_check: FAIL, no value for samples {missing}")
    if over:
        lines.append(f"linearity_check: FAIL, over {LIMIT_LSB} LSB in samples {over}")
    if passed:
        lines.append(f"linearity_check: PASS, every draw at most {LIMIT_LSB} LSB")
    return lines, passed


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Measure the linearity draws that signoff voided")
    parser.add_argument("out", type=Path, help="signoff's run folder, build/signoff/patina")
    parser.add_argument("to", type=Path, help="folder for the copies and reruns")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    options = parser.parse_args(arguments)
    options.out, options.to = options.out.resolve(), options.to.resolve()

    try:
        draws = signoff_values(options.out, options.samples)
        if not (options.out / "spice" / ".spiceinit").is_file():
            raise CheckError(f"{options.out / 'spice' / '.spiceinit'}: missing")
    except (CheckError, OSError) as error:
        say(f"linearity_check: FAIL, {error}")
        return 1

    # measure the voided draws from their restarts
    voided = [draw for draw in draws if draw.inl is None]
    print(f"linearity_check: signoff gave values for {len(draws) - len(voided)} of {len(draws)} draws, "
          f"voided samples {[draw.sample for draw in voided]}", flush=True)
    measured = {}
    try:
        for draw in voided:
            found = restarted(draw, options.out, options.to)
            if found is not None:
                measured[draw.sample] = found
    except (CheckError, OSError) as error:
        say(f"linearity_check: FAIL, {error}")
        return 1

    # rerun the rest with the deck's own step control, one ngspice process a draw
    left = [draw for draw in voided if draw.sample not in measured]
    if left:
        print(f"linearity_check: rerunning samples {[draw.sample for draw in left]}", flush=True)
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        try:
            measured.update({draw.sample: draw for draw in pool.map(
                lambda draw: rerun(draw, options.out, options.to), left)})
        except (CheckError, OSError) as error:
            say(f"linearity_check: FAIL, {error}")
            return 1
    draws = [measured.get(draw.sample, draw) for draw in draws]

    lines, passed = verdict(draws)
    print("\n".join(lines), flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

"""Unit array netlist and the reference master."""

import re
import sys
from collections import Counter

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import gen_dac_array  # noqa: E402

UNIT = re.compile(r"^X\S+ VDDA VBP (\S+) dac_unit$")
STEER = re.compile(r"^X\S+ VDDA VBC (\S+) \S+ \S+ \S+ \S+ dac_steer units=(\d+)$")


def groups(lines):
    """Unit sources and steer sizes on each shared drain node."""
    sources, steers = Counter(), {}
    for line in lines:
        line = line.strip()
        if match := UNIT.match(line):
            sources[match.group(1)] += 1
        elif match := STEER.match(line):
            node = match.group(1)
            assert node not in steers, f"two steers on {node}"
            steers[node] = int(match.group(2))
    return sources, steers


def test_committed_array_is_the_generated_one():
    print("array: comparing analog/dac_array.spice with the generator")
    text = "\n".join(gen_dac_array.lines()) + "\n"
    assert (ROOT / "analog" / "dac_array.spice").read_text() == text


def test_each_steer_is_sized_for_its_sources():
    print("array: steer sizes against the unit sources on each group node")
    sources, steers = groups(gen_dac_array.lines())
    assert sorted(steers.values()) == [2 ** bit for bit in range(gen_dac_array.BITS)]
    assert sum(sources.values()) == 255
    for node, units in steers.items():
        assert sources[node] == units, f"{node}: {sources[node]} sources on a steer of {units}"


def test_master_steer_is_sized_for_its_sources():
    print("array: the reference master's steer against its 16 unit sources")
    sources, steers = groups((ROOT / "analog" / "ref_branch.spice").read_text().splitlines())
    assert steers == {"master": 16}
    assert sources == {"master": 16}


def test_no_subcircuit_is_multiplied():
    print("array: no m= on any subcircuit instance")
    for path in ("dac_array.spice", "ref_branch.spice"):
        for line in (ROOT / "analog" / path).read_text().splitlines():
            if line.startswith("X") and ("dac_unit" in line or "dac_steer" in line):
                assert not re.search(r"\bm\s*=", line), line


def test_missized_steer_is_found():
    print("array: a steer of 64 on the 128 sources of bit 7 is found")
    lines = [line.replace("units=128", "units=64") for line in gen_dac_array.lines()]
    sources, steers = groups(lines)
    assert [node for node, units in steers.items() if sources[node] != units] == ["S7"]

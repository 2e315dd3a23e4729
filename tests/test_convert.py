import re
from pathlib import Path

from jinbridge import convert

ROOT = Path(__file__).resolve().parent.parent


def wrapper_bits():
    """Bit of the cosimulated wrapper's vectors -> net name, read from its port map."""
    text = (ROOT / "rtl" / "jinbridge_cosim.sv").read_text()
    bits = {}
    for name, vector, high, low in re.findall(r"\.(\w+)\s*\((in|out)\[(\d+)(?::(\d+))?\]\)", text):
        high = int(high)
        if low == "":
            bits[(vector, high)] = name.lower()
        else:
            for k in range(int(low), high + 1):
                bits[(vector, k)] = f"{name.lower()}{k - int(low)}"
    return bits


def deck_bits():
    """Bit of the vectors in the convert deck -> the analog net it reaches."""
    text = convert.deck("h.spice", "n.spice", "/root", "s.so", 1.2, 0.9, 1e-6, ["v(valid)"])
    ports = {}
    for name in ("aclk", "asar", "aout"):
        line = re.search(rf"^{name} \[([^\]]*)\] \[([^\]]*)\]", text, re.MULTILINE)
        ports[name] = (line.group(1).split(), line.group(2).split())
    to_digital = dict(zip(ports["aclk"][1], ports["aclk"][0]))
    to_analog = dict(zip(*ports["aout"]))
    bits = {}
    for vector, nets, names in (("in", ports["asar"][0], to_digital), ("out", ports["asar"][1], to_analog)):
        for position, net in enumerate(nets):
            bits[(vector, len(nets) - 1 - position)] = names[net].lower()
    return bits


def test_deck_wires_each_wrapper_bit_to_its_own_net():
    expected = wrapper_bits()
    assert len(expected) == 3 + 56
    assert deck_bits() == expected

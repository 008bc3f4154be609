from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# bench elements of the stability deck that the channel does not hold
FIXTURE = {"vdd", "vdd_input", "vlogic", "xreference", "xdetector", "cadc", "ccounter"}
PROBES = {"vprobe_x": ("x", "x_drive"), "vprobe_vload": ("vload_sense", "vload")}
# the deck's nets under their channel names
RENAMED = {"0": "vss", "x_drive": "x", "vload_sense": "vload"}


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def elements(lines):
    """Elements by name outside any control block: (nets, subcircuit or value)."""
    found = {}
    control = False
    for line in lines:
        word = line.split()[0]
        if word in (".control", ".endc"):
            control = word == ".control"
            continue
        if control or word.startswith((".", "vprobe", "iprobe")):
            continue
        fields = [word for word in line.split() if "=" not in word]
        name = fields[0]
        if name in found:
            raise ValueError(f"{name} appears twice")
        if name[0] == "c":
            found[name] = (tuple(fields[1:3]), fields[3])
        else:
            found[name] = (tuple(fields[1:-1]), fields[-1])
    return found


def channel_body(text):
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", "channel"]]
    if len(starts) != 1:
        raise ValueError("no single .subckt channel")
    start = starts[0]
    end = next(k for k in range(start, len(lines)) if lines[k].split()[0] == ".ends")
    ports = lines[start].split()[2:]
    return ports, elements(lines[start + 1:end])


def stability_wiring(text):
    """The deck's channel blocks and wire loads, with its nets under their channel names."""
    # a deck's first line is its title
    lines = logical_lines(text.split("\n", 1)[1])
    for probe, nets in PROBES.items():
        line = next((line for line in lines if line.split()[0] == probe), None)
        if line is None or tuple(line.split()[1:3]) != nets:
            raise ValueError(f"{probe} does not join {nets[0]} and {nets[1]}")
    wiring = {}
    for name, (nets, what) in elements(lines).items():
        if name in FIXTURE or name.startswith("iprobe"):
            continue
        wiring[name] = (tuple(RENAMED.get(net, net) for net in nets), what)
    return wiring


def channel_wiring(text):
    ports, found = channel_body(text)
    if ports != ["in", "out", "ibias", "vdd", "vdd_input", "vss", "vdd_logic", "trigger_n"]:
        raise ValueError(f"channel ports are {ports}")
    return found


def differences(channel_text, stability_text):
    channel = channel_wiring(channel_text)
    stability = stability_wiring(stability_text)
    return sorted(f"{name}: channel {channel.get(name)}, stability {stability.get(name)}"
                  for name in set(channel) | set(stability) if channel.get(name) != stability.get(name))


def texts():
    return (ROOT / "circuit/channel.spice").read_text(), (ROOT / "bench/stability.spice").read_text()


def test_stability_deck_wires_the_channel():
    channel, stability = texts()
    assert differences(channel, stability) == []
    # the comparison must have something to compare
    assert {"xota", "xcore", "xload", "xfollower", "xbias", "xtrigger", "xfast_sink", "cwire_in", "cwire_x",
            "cwire_node0"} <= set(
        channel_wiring(channel))


@pytest.mark.parametrize("old, new, changed", [
    ("xcore in x ref node0", "xcore in x node0 ref", "xcore"),
    ("cwire_x x vss 0.05p", "cwire_x x vss 0.3p", "cwire_x"),
    ("cwire_node0 node0 vss 0.1p", "cwire_node0 node0 vss 0.1p\ncwire_ref ref vss 0.1p", "cwire_ref"),
    ("ref vload vload\n", "ref vload vload_sense\n", "xbias"),
    ("startup bias", "startup_low bias", "xbias"),
    ("reset_on_b reset_sink ncasc", "reset_on_b reset_sink pcasc", "xfast_sink"),
    ("xota in x vdd vdd_input vss", "xota in x vdd vdd vss", "xota"),
])
def test_a_changed_channel_is_caught(old, new, changed):
    channel, stability = texts()
    assert old in channel
    found = differences(channel.replace(old, new), stability)
    assert len(found) == 1 and found[0].startswith(changed + ":")


def test_a_changed_stability_deck_is_caught():
    channel, stability = texts()
    assert "cwire_in in 0 0.1p" in stability
    found = differences(channel, stability.replace("cwire_in in 0 0.1p", "cwire_in in 0 0.15p"))
    assert len(found) == 1 and found[0].startswith("cwire_in:")
    found = differences(channel, stability.replace("xfollower node0 out vdd 0 vbf", "xfollower node0 out vdd 0 vbn"))
    assert len(found) == 1 and found[0].startswith("xfollower:")


def test_a_moved_probe_is_caught():
    channel, stability = texts()
    assert "vprobe_x x x_drive" in stability
    with pytest.raises(ValueError, match="vprobe_x"):
        differences(channel, stability.replace("vprobe_x x x_drive", "vprobe_x x_drive x"))


def test_continuations_and_comments_are_read():
    lines = logical_lines("* note\nxa n1 n2 $ here\n+ n3 cell w=1\n\ncb n1 0 1p\n")
    assert lines == ["xa n1 n2 n3 cell w=1", "cb n1 0 1p"]
    assert elements(lines) == {"xa": (("n1", "n2", "n3"), "cell"), "cb": (("n1", "0"), "1p")}

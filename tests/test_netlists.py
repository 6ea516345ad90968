"""Netlist rules that ngspice does not enforce: junction areas, repeated instances, the divider's taps."""
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLISTS = sorted((ROOT / "netlist").glob("annexrail*.spice"))
OWN_CELLS = {path.stem for path in NETLISTS}


def statements(path):
    """Joined lines of a SPICE file, without comments."""
    lines = []
    for raw in path.read_text().splitlines():
        line = re.sub(r"\s+\$.*", "", raw).rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instances(path):
    """Joined instance lines of a SPICE file, without comments."""
    return [line for line in statements(path) if line[0].lower() == "x"]


def test_every_mosfet_has_junction_areas():
    for path in NETLISTS:
        for line in instances(path):
            if re.search(r"sky130_fd_pr__[np]fet", line):
                for key in ("ad", "as", "pd", "ps"):
                    assert re.search(rf"\b{key}=\S+", line, re.I), f"{path.name}: {line.split()[0]} has no {key}"


def test_no_multiplier_on_own_cells():
    for path in NETLISTS:
        for line in instances(path):
            words = line.split()
            cell = next((word for word in words[1:] if word in OWN_CELLS), None)
            if cell:
                assert not re.search(r"\b(m|mult)=", line, re.I), f"{path.name}: {words[0]} multiplies {cell}"


def test_divider_is_generated():
    generated = subprocess.run([sys.executable, str(ROOT / "netlist/gen_div.py")], capture_output=True, text=True, check=True).stdout
    assert generated == (ROOT / "netlist/annexrail_div.spice").read_text()


def test_divider_taps():
    string = [line.split() for line in instances(ROOT / "netlist/annexrail_div.spice") if re.match(r"XR\d+ ", line)]
    assert len(string) == 88
    above = {words[2]: words[1] for words in string}
    node, count, taps = "T0", 0, {}
    while node in above:
        node, count = above[node], count + 1
        taps[node] = count
    assert (taps["FB"], taps["FBW"], taps["VOUT"]) == (44, 45, 88)


def test_offset_top_follows_the_top():
    """The offset bench's copy of the top differs only by its three sources and the three VREF nets they feed."""
    top = statements(ROOT / "netlist/annexrail.spice")
    copy = statements(ROOT / "benches/include/annexrail_offsets.spice")
    sources = [line for line in copy if line.startswith(("VOS_EA ", "VOS_THIN ", "VOS_OVER "))]
    assert sources == ["VOS_EA VREF_EA VREF {vos_ea}", "VOS_THIN VREF_THIN VREF {vos_thin}",
                       "VOS_OVER VREF_OVER VREF {vos_over}"]
    body = [line for line in copy if line not in sources]
    renamed = [line.replace(" VREF_EA ", " VREF ").replace(" VREF_THIN ", " VREF ").replace(" VREF_OVER ", " VREF ")
               for line in body[1:-1]]
    assert renamed == top[1:-1]
    assert body[0].split()[2:11] == top[0].split()[2:]


def test_ammeter_top_follows_the_top():
    """The quiescent-current bench's copy of the top differs only by its 0 V sources and the pin nets they feed."""
    top = statements(ROOT / "netlist/annexrail.spice")
    copy = statements(ROOT / "benches/include/annexrail_ammeters.spice")
    sources = [line for line in copy if line.startswith("VAM")]
    assert len(sources) == 14
    for line in sources:
        name, plus, minus, value = line.split()
        assert value == "0" and plus in ("VIN", "VOUT", "IB_EA"), line
    pins = {line.split()[2]: line.split()[1] for line in sources}
    body = [line for line in copy if line not in sources]
    renamed = [" ".join(pins.get(word, word) for word in line.split()) for line in body[1:-1]]
    assert renamed == top[1:-1]
    assert body[0].split()[2:] == top[0].split()[2:]
    for line in body:
        if line.startswith("X"):
            assert not {"VIN", "VOUT"} & set(line.split()[1:-1]), f"{line.split()[0]} bypasses the ammeters"


def test_loop_top_follows_the_top():
    """The loop bench joins the blocks as the top does, with the loop opened at the divider's top, which the
    active feed-forward capacitor senses too."""
    ties = {"VSS": "0", "EA_EN": "VIN", "PASS_EN": "VIN", "PRESET": "0", "THIN_EN": "0"}
    expected = []
    for line in statements(ROOT / "netlist/annexrail.spice")[1:-1]:
        words = [ties.get(word, word) for word in line.split()]
        if words[0] == "XDIV":
            words[1] = "DIVTOP"
        if words[0] == "XCC":
            words[3] = "DIVTOP"
        expected.append(" ".join(words))
    copy = [line for line in statements(ROOT / "benches/loop.sp") if line.startswith(("X", "CW"))]
    assert copy == expected


def test_divider_layout_follows_generator():
    script = (ROOT / "layout/annexrail_div.tcl").read_text()
    drawn = {name: float(value) for name, value in re.findall(r"(?m)^set (\w+) ([-+\d.]+)$", script)}
    source = (ROOT / "netlist/gen_div.py").read_text()
    typed = {name: float(value) for name, value in re.findall(r"(?m)^([A-Z_]+) = ([-+\d.]+)$", source)}
    pairs = {"units": "UNITS", "fb_unit": "FB_UNIT", "fbw_unit": "FBW_UNIT", "unit_width": "WIDTH",
             "unit_length": "LENGTH", "cff_side": "CFF_SIDE", "foot_width": "FOOT_WIDTH", "foot_length": "FOOT_LENGTH"}
    for name, constant in pairs.items():
        assert drawn[name] == typed[constant], f"{name} is {drawn[name]} in the layout, {constant} is {typed[constant]}"

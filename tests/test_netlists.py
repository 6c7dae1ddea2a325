import pathlib
import re

CIRCUITS = pathlib.Path(__file__).resolve().parent.parent / "circuits"


def elements(name):
    text = (CIRCUITS / name).read_text()
    return [line.split() for line in text.splitlines() if line and line[0] not in "*.+"]


def test_shared_core_has_no_wire_estimates():
    # the drawn I core drops its estimates; the Q core must keep its own
    capacitors = [fields[0] for fields in elements("mixer_core.spice") if fields[0][0] in "cC"]
    assert capacitors == []


def test_schematic_q_mixer_carries_core_wire_estimates():
    nodes = {fields[1] for fields in elements("mixer_q.spice") if fields[0].startswith("Cwire_")}
    assert {"drain_p", "drain_n", "gate_p", "gate_n", "BBP", "BBN"} <= nodes


def test_drawn_i_mixer_carries_no_core_wire_estimates():
    # its extraction holds the wiring, so an estimate here would count it twice
    assert [fields[0] for fields in elements("mixer_i.spice") if fields[0][0] in "cC"] == []


def test_no_multiplier_on_project_subcircuits():
    own = {path.stem for path in CIRCUITS.glob("*.spice")}
    for path in CIRCUITS.glob("*.spice"):
        for fields in elements(path.name):
            if fields[0][0] in "xX" and fields and any(field in own for field in fields):
                assert not any(re.match(r"m=", field, re.I) for field in fields), path.name


def test_every_mos_has_junction_geometry():
    for path in CIRCUITS.glob("*.spice"):
        for fields in elements(path.name):
            if any(field.endswith(("nfet_01v8", "pfet_01v8")) for field in fields):
                keys = {field.split("=")[0].lower() for field in fields if "=" in field}
                assert {"ad", "as", "pd", "ps"} <= keys, f"{path.name}: {fields[0]}"

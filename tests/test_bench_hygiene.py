"""Generated decks drive no IP pin from a bare source"""

import importlib.util
from pathlib import Path

import pytest

from hibskew import closedloop, linesweep, spicegen
from hibskew.spicegen import PERIOD

ROOT = Path(__file__).resolve().parents[1]
EXPECTED = {"forward": [i * 60e-12 for i in range(16)], "coarse": [200e-12 + 125e-12 * c for c in range(16)],
            "mesh_offset": 80e-12}


def ripple_bench():
    spec = importlib.util.spec_from_file_location("ripple_bench", ROOT / "benches" / "ripple.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def decks():
    start = PERIOD / 4 + 3 * PERIOD
    yield "line sweep", linesweep.deck("h", "n", linesweep.schedule(), start, 200e-9, EXPECTED)
    yield "lean line sweep", linesweep.deck("h", "n", linesweep.schedule(), start, 200e-9, EXPECTED, lean=True)
    yield "preset sweep", linesweep.deck("h", "n", linesweep.preset_schedule(16, 3), start, 60e-9, EXPECTED)
    yield "probe", linesweep.probe_deck("h", "n", 16e-9)
    yield "ripple", ripple_bench().deck("h", "n", (6, 17), 110e-9)
    yield "closed loop", closedloop.deck("h", "n", 1.8, 100e-9)


def voltage_sources_on_pins(text):
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Vv" and any(node in spicegen.IP_PINS for node in fields[1:3]):
            found.append(line)
    return found


@pytest.mark.parametrize("name,text", list(decks()))
def test_no_bare_source_on_an_ip_pin(name, text):
    print(f"bench hygiene: {name} deck")
    assert voltage_sources_on_pins(text) == []


def test_check_finds_a_bare_source():
    print("bench hygiene: a bare source on en3 or hold is found")
    assert len(voltage_sources_on_pins("Ven3 en3 0 1.8\nXa b c\nVhold 0 hold pwl(0 0)\n")) == 2


@pytest.mark.parametrize("name,text", [deck for deck in decks() if deck[0] != "closed loop"])
def test_every_ip_pin_and_kit_output_is_driven_and_loaded(name, text):
    print(f"bench hygiene: {name} deck, kit cells on the pins and capacitance on their outputs")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    kit_outputs = {fields[6] for fields in lines if fields[0].startswith("X") and fields[-1].startswith("sky130_fd_sc_hd__")}
    used = {node for fields in lines if fields[0].startswith("X") and not fields[-1].startswith("sky130_fd_sc_hd__")
            for node in fields[1:-1] if node in spicegen.IP_PINS}
    assert used <= kit_outputs
    capacitors = [fields for fields in lines if fields[0].startswith("C")]
    for output in kit_outputs:
        assert any(fields[1] == output and fields[0].startswith("Cdrain_") for fields in capacitors), output
        assert any(fields[1] == output and fields[0].startswith("Cwire_") for fields in capacitors), output


def test_driver_follows_the_netlist(tmp_path):
    print("bench hygiene: the kit inverter drives the pins where the netlist holds it, else the kit buffer")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ENDS\n")
    assert spicegen.driver_cell(netlist) == spicegen.KIT_INVERTER
    netlist.write_text(".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends\n")
    assert spicegen.driver_cell(netlist) == spicegen.KIT_BUFFER
    assert spicegen.driver_cell(tmp_path / "absent.spice") == spicegen.KIT_BUFFER


@pytest.mark.parametrize("cell,source", [(spicegen.KIT_INVERTER, "0"), (spicegen.KIT_BUFFER, "{vdd}")])
def test_source_level_matches_the_driver(cell, source):
    print(f"bench hygiene: sel2 high at C = 5 through a {cell} needs a source at {source}")
    text = spicegen.code_sources([(5, 0)], [0.0], cell=cell)
    line = next(line for line in text.splitlines() if line.startswith("Vcode_sel2 "))
    assert line == f"Vcode_sel2 code_sel2 0 pwl(0 {source})"
    assert f"Xdrive_sel2 code_sel2 0 0 vdd vdd sel2 {cell}" in text

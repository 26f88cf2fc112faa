import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "poly_resistors.py"
TANK_DECK = ROOT / "tests" / "cases" / "poly_tank.sp"

spec = importlib.util.spec_from_file_location("poly_resistors", SCRIPT)
poly_resistors = importlib.util.module_from_spec(spec)
spec.loader.exec_module(poly_resistors)


# listings as ngspice writes them: the deck plain, the flat netlist numbered

SCHEMATIC_DECK = """\
* run at tt
.subckt slitank_varactor tankp tankn vtune vbias vss
xrgp vbias gatep vss sky130_fd_pr__res_high_po_0p35 1 17.45
xrgn vbias gaten vss sky130_fd_pr__res_high_po_0p35 1 17.45
.ends
.subckt slitank_core vdd vss tankp tankn vtune vbias
xvaractor tankp tankn vtune vbias vss slitank_varactor
.ends
.subckt slitank_buffer inp inn outp outn
xrlp vdd outn vss sky130_fd_pr__res_high_po_2p85 1 1.98
.ends
.subckt slitank vdd vss tankp tankn vtune vbias
xcore vdd vss tankp tankn vtune vbias slitank_core
xbuffer tankp tankn clkp clkn slitank_buffer
.ends
xdut vdd 0 tankp tankn vtune vbias slitank
.control
xdut is not an instance here
.endc
.end
"""

SCHEMATIC_FLAT = """\
     1 : * run at tt
  3412 : r.xdut.xcore.xvaractor.xrgp.x0.rhead xdut.xcore.vbias xdut.xcore.xvaractor.xrgp.x0.rb m w=0.48 l=1
  3413 : r.xdut.xcore.xvaractor.xrgp.x0.rbody xdut.xcore.xvaractor.xrgp.x0.rb xdut.xcore.xvaractor.gatep m
  3414 : r.xdut.xcore.xvaractor.xrgn.x0.rhead xdut.xcore.vbias xdut.xcore.xvaractor.xrgn.x0.rb m
  3415 : r.xdut.xcore.xvaractor.xrgn.x0.rbody xdut.xcore.xvaractor.xrgn.x0.rb xdut.xcore.xvaractor.gaten m
  3416 : r.xdut.xbuffer.xrlp.x0.rhead vdd xdut.xbuffer.xrlp.x0.rb m
  3417 : r.xdut.xbuffer.xrlp.x0.rbody xdut.xbuffer.xrlp.x0.rb xdut.clkn m
  7244 : iprobe tankn tankp dc 0 ac 1
"""

EXTRACTED_DECK = """\
.subckt sky130_fd_pr__nfet_01v8 d g s b params: l=1 w=1
msky130_fd_pr__nfet_01v8 d g s b nfet_model l=l w=w
.ends
.subckt slitank_core vdd vss tankp tankn
x91 vdd vbias vss sky130_fd_pr__res_high_po_0p35 1 2.17
x113 xbank_n3b xbank_n3p vss sky130_fd_pr__res_high_po_0p35 1 17.45
x114 tankp xbank_n3p xbank_n3n vss sky130_fd_pr__nfet_01v8 12.5 0.15
.ends
.subckt slitank vdd vss tankp tankn
xcore vdd vss tankp tankn slitank_core
.ends
xdut vdd 0 tankp tankn slitank
"""

EXTRACTED_FLAT = """\
  10 : r.xdut.xcore.x91.x0.rhead vdd xdut.xcore.x91.x0.rb m
  11 : r.xdut.xcore.x91.x0.rbody xdut.xcore.x91.x0.rb xdut.xcore.vbias m
  12 : r.xdut.xcore.x113.x0.rhead xdut.xcore.xbank_n3b xdut.xcore.x113.x0.rb m
  13 : r.xdut.xcore.x113.x0.rbody xdut.xcore.x113.x0.rb xdut.xcore.xbank_n3p m
  14 : m.xdut.xcore.x114.msky130_fd_pr__nfet_01v8 tankp xdut.xcore.xbank_n3p 0 0 n
"""


def listings(tmp_path, deck, flat):
    (tmp_path / "deck.txt").write_text(deck)
    (tmp_path / "flat.txt").write_text(flat)
    return tmp_path / "deck.txt", tmp_path / "flat.txt"


def run(tmp_path, deck, flat, under="xdut.xcore"):
    deck_path, flat_path = listings(tmp_path, deck, flat)
    out = tmp_path / "poly.ctl"
    status = poly_resistors.main([str(deck_path), str(flat_path), "--under", under,
                                  "--out", str(out)])
    return status, out


def listed(script):
    return re.search(r"set poly_resistors = \( (.*) \)", script).group(1).split()


def test_schematic_resistors_below_the_core(tmp_path):
    status, out = run(tmp_path, SCHEMATIC_DECK, SCHEMATIC_FLAT)
    assert status == 0
    script = out.read_text()
    assert script.startswith("*ng_script\n")
    assert listed(script) == ["r.xdut.xcore.xvaractor.xrgp.x0.rhead",
                              "r.xdut.xcore.xvaractor.xrgp.x0.rbody",
                              "r.xdut.xcore.xvaractor.xrgn.x0.rhead",
                              "r.xdut.xcore.xvaractor.xrgn.x0.rbody"]
    assert "let poly_count = 2" in script


def test_extracted_resistors_in_the_flat_core(tmp_path):
    status, out = run(tmp_path, EXTRACTED_DECK, EXTRACTED_FLAT)
    assert status == 0
    script = out.read_text()
    assert listed(script) == ["r.xdut.xcore.x91.x0.rhead", "r.xdut.xcore.x91.x0.rbody",
                              "r.xdut.xcore.x113.x0.rhead", "r.xdut.xcore.x113.x0.rbody"]
    assert "let poly_count = 2" in script


def test_the_buffer_is_outside_the_core(tmp_path):
    status, out = run(tmp_path, SCHEMATIC_DECK, SCHEMATIC_FLAT, under="xdut")
    assert status == 0
    assert "r.xdut.xbuffer.xrlp.x0.rbody" in listed(out.read_text())
    assert "let poly_count = 3" in out.read_text()


def test_no_poly_resistor_fails_and_leaves_no_script(tmp_path, capsys):
    (tmp_path / "poly.ctl").write_text("*ng_script\n.control\nlet poly_count = 9\n.endc\n")
    status, out = run(tmp_path, SCHEMATIC_DECK, SCHEMATIC_FLAT, under="xdut.xnothing")
    assert status == 1 and not out.exists()
    assert "no sky130_fd_pr__res_high_po cell below xdut.xnothing" in capsys.readouterr().err


def test_an_instance_missing_from_the_flat_netlist_fails(tmp_path, capsys):
    status, out = run(tmp_path, EXTRACTED_DECK, EXTRACTED_FLAT.replace("x113", "x999"))
    assert status == 1 and not out.exists()
    assert "no resistor inside xdut.xcore.x113" in capsys.readouterr().err


@pytest.mark.parametrize("deck, message", [
    ("xdut vdd 0 tankp tankn\n", "defines no subcircuit"),
    (".subckt slitank a\n.ends\nxdut a b c nosuchcell 1 2\n", "no known cell"),
])
def test_a_garbled_deck_listing_fails(tmp_path, capsys, deck, message):
    status, out = run(tmp_path, deck, EXTRACTED_FLAT)
    assert status == 1 and not out.exists()
    assert message in capsys.readouterr().err


def test_unreadable_listings_fail(tmp_path, capsys):
    (tmp_path / "flat.txt").write_bytes(b"\xff\xfe\x00binary")
    (tmp_path / "deck.txt").write_text(EXTRACTED_DECK)
    status = poly_resistors.main([str(tmp_path / "deck.txt"), str(tmp_path / "flat.txt"),
                                  "--under", "xdut.xcore", "--out", str(tmp_path / "p.ctl")])
    assert status == 1 and "not a text file" in capsys.readouterr().err
    status = poly_resistors.main([str(tmp_path / "none.txt"), str(tmp_path / "flat.txt"),
                                  "--under", "xdut.xcore", "--out", str(tmp_path / "p.ctl")])
    assert status == 1 and "cannot read" in capsys.readouterr().err


# ngspice: the noise bench's method on a small network of known loss

def test_loss_and_noise_of_a_known_network(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    tool = f"{sys.executable} {SCRIPT}"
    (tmp_path / "poly_tank.sp").write_text(TANK_DECK.read_text().replace("TOOL", tool))
    simulation = subprocess.run(["ngspice", "-n", "-b", "poly_tank.sp"], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120)
    values = dict(re.findall(r"^(\w+) = (\S+)$", simulation.stdout, re.MULTILINE))
    assert simulation.returncode == 0, simulation.stderr

    # 10 and 20 kohm inside xdut, the 10 kohm outside it and the plain 1 kohm left out
    assert float(values["poly_count"]) == 2
    assert float(values["poly_loss"]) == pytest.approx(1e-4 + 5e-5, rel=1e-6)
    assert float(values["kelvin"]) == pytest.approx(358.15)
    assert float(values["poly_noise"]) == pytest.approx(4 * 1.380649e-23 * 358.15 * 1.5e-4,
                                                        rel=1e-4)


# resistors with their nodes, for test currents across them

def test_listed_resistors_carry_their_nodes():
    deck = [poly_resistors.NUMBERED.sub("", line).strip().lower()
            for line in SCHEMATIC_DECK.splitlines()]
    flat = [poly_resistors.NUMBERED.sub("", line).strip().lower()
            for line in SCHEMATIC_FLAT.splitlines()]
    resistors, cells = poly_resistors.listed_resistors(deck, flat, "xdut.xcore")
    assert cells == 2
    assert resistors[1] == ("r.xdut.xcore.xvaractor.xrgp.x0.rbody",
                            "xdut.xcore.xvaractor.xrgp.x0.rb", "xdut.xcore.xvaractor.gatep")
    assert resistors[2][:2] == ("r.xdut.xcore.xvaractor.xrgn.x0.rhead", "xdut.xcore.vbias")
    assert len(resistors) == 4


def test_a_resistor_without_nodes_fails():
    deck = [line.lower() for line in EXTRACTED_DECK.splitlines()]
    flat = [poly_resistors.NUMBERED.sub("", line).strip().lower()
            for line in EXTRACTED_FLAT.replace(
                "r.xdut.xcore.x91.x0.rbody xdut.xcore.x91.x0.rb xdut.xcore.vbias m",
                "r.xdut.xcore.x91.x0.rbody").splitlines()]
    with pytest.raises(poly_resistors.ListingError, match="no two nodes"):
        poly_resistors.listed_resistors(deck, flat, "xdut.xcore")
    with pytest.raises(poly_resistors.ListingError, match="no sky130_fd_pr__res_high_po"):
        poly_resistors.listed_resistors(deck, flat, "xdut.xnothing")

import cmath
import math
import shutil
import subprocess

import pytest
from conftest import ROOT

from spurfree import supply
from spurfree.rawfile import RawFileError
from spurfree.extract import joined_lines, subcircuit_ports
from spurfree.supply import GROUPS, RULES, Rule, SupplyError, check, ends, split, split_subcircuit, total

FREQUENCIES = supply.FREQUENCIES_HZ

# one node, out, held by a resistor and a capacitor to vdd in the block, a wire capacitor to
# vdd in the top level and a resistor to vss; each share at out is its admittance over the sum
STAGE = """\
* stage
.subckt stage out vdd vss
r1 vdd out 1k
c1 out vdd 1p
r2 out
+ vss 3k
.ends stage
"""
CHANNEL = """\
.subckt chan out vdd vss
x1 out vdd vss stage
cw_out_vdd out vdd 0.5p
.ends
"""
STAGE_RULES = {"stage": (Rule("pull", "resistor", ends("vdd", "out")), Rule("hold"))}
CHANNEL_RULES = (Rule("wiring", "capacitor"),)
ADMITTANCE = {"pull": lambda s: 1e-3, "hold": lambda s: s * 1e-12, "wiring": lambda s: s * 0.5e-12}


def expected_shares():
    shares = {}
    for group, admittance in ADMITTANCE.items():
        shares[group] = []
        for frequency in FREQUENCIES:
            s = 2j * math.pi * frequency
            shares[group].append(admittance(s) / (1e-3 + 1 / 3e3 + s * 1.5e-12))
    return shares


def split_network(stage=STAGE, channel=CHANNEL):
    return split({"stage": (stage, "stage.spice")}, channel, STAGE_RULES, "chan", CHANNEL_RULES)


def whole_of(shares):
    return [supply.decibels(value) for value in total(shares, shares)]


def test_split_network_gives_the_hand_shares(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    copies, members = split_network()
    assert list(members) == ["pull", "hold", "wiring"]
    for cell, text in copies.items():
        (tmp_path / f"{cell}.spice").write_text(text)
    sources = "\n".join(f"v{group} vdd_{group} 0 1 ac 0" for group in members)
    (tmp_path / "trace.cir").write_text(f"""split network
.include stage.spice
.include chan.spice
vdd vdd 0 1 ac 0
{sources}
x1 out vdd 0 {' '.join(f'vdd_{group}' for group in members)} chan
.control
op
foreach group {' '.join(members)}
  alter v{{$group}} acmag=1
  ac lin 3 17.5e6 52.5e6
  write group_{{$group}}.raw v(out)
  alter v{{$group}} acmag=0
end
.endc
.end
""")
    run = subprocess.run([ngspice, "-b", "trace.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    shares = supply.group_phasors(tmp_path, list(members), node="v(out)")
    for group, values in expected_shares().items():
        assert shares[group] == pytest.approx(values, rel=1e-6), group
    assert check(shares, whole_of(expected_shares())) == pytest.approx([0, 0, 0], abs=1e-6)


def test_copies_move_only_vdd_terminals():
    copies, _ = split_network()
    assert copies["stage"].splitlines() == [
        ".subckt stage out vdd vss vdd_pull vdd_hold",
        "r1 vdd_pull out 1k",
        "c1 out vdd_hold 1p",
        "r2 out vss 3k",
        ".ends",
    ]
    assert copies["chan"].splitlines()[:3] == [
        ".subckt chan out vdd vss vdd_pull vdd_hold vdd_wiring",
        "x1 out vdd vss vdd_pull vdd_hold stage",
        "cw_out_vdd out vdd_wiring 0.5p",
    ]


# the core's vdd connections as extraction writes them: renamed, mld with drain and source
# swapped, the mos capacitors with all three terminals on vdd
CORE = """\
.subckt tia_core in out vbp vbpc vbn pd vdd vss
X0 d vbpc dl vdd sky130_fd_pr__pfet_g5v0d10v5 nf=32 l=0.5 w=800
X1 vdd vbpf vdd vdd sky130_fd_pr__pfet_g5v0d10v5 nf=36 l=4 w=900
X2 vdd vbpf dl vdd sky130_fd_pr__pfet_g5v0d10v5 nf=72 l=1 w=1800
X3 d in vss vss sky130_fd_pr__nfet_g5v0d10v5 nf=40 l=2 w=1000
X5 fd d out out sky130_fd_pr__nfet_05v0_nvt nf=36 l=1.8 w=900
X10 vdd pd fd vdd sky130_fd_pr__pfet_g5v0d10v5 nf=16 l=0.5 w=400
X17 vdd vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 nf=18 l=4 w=450
X21 vdd in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 nf=2 l=4 w=60
X47 out in sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X103 vdd d vss sky130_fd_pr__res_high_po_0p69 l=5.5
Cw8 d vdd 1.3e-14
Cw14 dl vdd 3.0e-13
Cw18 fd vdd 7.5e-14
Cw27 out vdd 2.9e-13
Cw36 vbpc vdd 2.1e-13
Cw38 vbpf vdd 5.6e-13
Cw40 vdd vss 1.5e-12
.ends tia_core
"""


def test_core_groups_by_terminals():
    _, members = split_subcircuit(CORE, "tia_core", RULES["tia_core"])
    assert members == {
        "rd": ["x103"],
        "load": ["x0", "x1", "x2", "x17", "cw8", "cw14", "cw36", "cw38"],
        "header": ["x10", "cw18"],
        "balance": ["x21"],
        "core_other": ["cw27", "cw40"],
    }


def test_core_copy_moves_the_well_with_its_device():
    copy, _ = split_subcircuit(CORE, "tia_core", RULES["tia_core"])
    lines = {line.split()[0]: line.split() for line in copy.splitlines()[1:-1]}
    assert lines["x0"][1:5] == ["d", "vbpc", "dl", "vdd_load"]
    assert lines["x10"][1:5] == ["vdd_header", "pd", "fd", "vdd_header"]
    assert lines["x103"][1:4] == ["vdd_rd", "d", "vss"]
    assert "vdd" not in [node for fields in lines.values() for node in fields[1:5]]


def test_sum_in_both_orders():
    shares = expected_shares()
    forward = total(shares, list(shares))
    backward = total(shares, list(reversed(shares)))
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward[1] == pytest.approx(shares["pull"][1] + shares["hold"][1] + shares["wiring"][1])


@pytest.mark.parametrize("index, where", [(0, "17.5 MHz"), (2, "52.5 MHz")])
def test_worst_frequency_is_named(index, where):
    shares = expected_shares()
    whole = whole_of(shares)
    whole[index] += 0.3
    whole[2 - index] += 0.05
    with pytest.raises(SupplyError, match=where):
        check(shares, whole)


def test_within_tolerance_passes():
    shares = expected_shares()
    whole = [value + 0.09 for value in whole_of(shares)]
    assert check(shares, whole) == pytest.approx([-0.09] * 3, abs=1e-9)


def test_a_share_of_the_wrong_sign_fails():
    shares = expected_shares()
    whole = whole_of(shares)
    shares["hold"] = [-value for value in shares["hold"]]
    with pytest.raises(SupplyError, match="groups add to"):
        check(shares, whole)


def test_vdd_connection_in_no_group_fails():
    channel = CHANNEL.replace(".ends", "rleak out vdd 1meg\n.ends")
    with pytest.raises(SupplyError, match="rleak .* in no group"):
        split_network(channel=channel)


def test_group_with_no_device_fails():
    with pytest.raises(SupplyError, match="group pull finds no device"):
        split_network(stage=STAGE.replace("r1 vdd out 1k", "r1 vss out 1k"))


@pytest.mark.parametrize("stage, phrase", [
    (STAGE.replace(".ends stage", ""), "no .ends"),
    (STAGE.replace("c1 out vdd 1p", "c1 out"), "cannot read the terminals"),
    (STAGE.replace("c1 out vdd 1p", "q1 out vdd 1p"), "cannot read the terminals"),
    (STAGE.replace(".subckt stage", ".subckt other"), "no subcircuit stage"),
    (STAGE.replace("out vdd vss", "out vss"), "no port vdd"),
])
def test_garbled_netlist_fails(stage, phrase):
    with pytest.raises(SupplyError, match=phrase):
        split_network(stage=stage)


def test_missing_netlist_fails(tmp_path, capsys):
    status = supply.main(["split", "--extracted", str(tmp_path), "--out", str(tmp_path / "out")])
    assert status == 1
    assert "input_select.merged.spice" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_group_raw_fails(tmp_path):
    with pytest.raises(RawFileError, match="group_select.raw"):
        supply.group_phasors(tmp_path, ["select"])


def test_whole_figures_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("psr17_db            =  -2.4e+01\npsr35_db = -1.5e+01\npsr52_db = -8.02e+00\n"
                   "psr_band_grid_db    =  -8.18e+00 at=  5.19e+07\npsr35_db = -1.504e+01\n")
    assert supply.whole_figures(log) == [-24.0, -15.04, -8.02]
    log.write_text("psr17_db = -24\npsr35_db = -15\n")
    with pytest.raises(SupplyError, match="no figure psr52_db"):
        supply.whole_figures(log)
    log.write_text("psr17_db = -24\npsr35_db = nan\npsr52_db = -8\n")
    with pytest.raises(SupplyError, match="psr35_db came out as nan"):
        supply.whole_figures(log)


def test_table_pairs_select_and_rd():
    shares = {"select": [cmath.rect(0.1, 1.0)] * 3, "rd": [cmath.rect(0.1, 1.0 + math.pi)] * 3,
              "load": [0.2 + 0j] * 3}
    whole = [supply.decibels(0.2)] * 3
    lines = supply.table(shares, whole, check(shares, whole)).splitlines()
    assert [line.split()[0] for line in lines[1:]] == ["select", "rd", "select", "load", "sum", "whole", "sum"]
    assert float(lines[3].split()[3]) < -200
    assert float(lines[5].split()[1]) == pytest.approx(-13.98, abs=0.01)


def test_deck_follows_the_copies():
    deck = joined_lines((ROOT / "benches/supply_trace.sp").read_text())
    loop = next(line.split() for line in deck if line.strip().startswith("foreach"))
    assert loop[2:] == GROUPS
    instance = next(line.split() for line in deck if line.startswith("xdut "))
    ports = subcircuit_ports((ROOT / "circuits/rx_channel.spice").read_text(), "rx_channel")
    assert instance[1:-1] == ports + [f"vdd_{group}" for group in GROUPS]
    sources = {line.split()[0]: line.split()[1:3] for line in deck if line.startswith("vdd")}
    assert all(sources[f"vdd_{group}"] == [f"vdd_{group}", "vss"] for group in GROUPS)

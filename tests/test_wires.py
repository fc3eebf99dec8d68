import pytest

from spurfree import wires

CHANNEL = """.subckt pair a b vdd vss
xone a mid vdd vss stage
xtwo mid b vdd vss stage
* wires between blocks, estimates
cw_mid mid vss 60f
* end of wires
cj_well mid vdd 0.2p
.ends
"""

STAGE = """.subckt stage in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
Cw0 in vss 5f
Cw1 out inner 2f
Cw2 inner vss 1f
.ends
"""


def flat(extra):
    # both stages as extracted inside the channel, and what the wiring adds
    lines = [".subckt pair a b vdd vss",
             "C0 a vss 5f", "C1 mid xone_inner 2f", "C2 xone_inner vss 1f",
             "C3 mid vss 5f", "C4 b xtwo_inner 2f", "C5 xtwo_inner vss 1f", *extra, ".ends"]
    return "\n".join(lines) + "\n"


def run(tmp_path, extra):
    (tmp_path / "flat.spice").write_text(flat(extra))
    (tmp_path / "stage.spice").write_text(STAGE)
    (tmp_path / "pair.spice").write_text(CHANNEL)
    code = wires.main([str(tmp_path / "flat.spice"), "--channel", str(tmp_path / "pair.spice"),
                       "--cell", "pair", "--block", str(tmp_path / "stage.spice")])
    return code, (tmp_path / "pair.spice").read_text()


def test_wires_between_blocks_are_what_the_channel_adds(tmp_path):
    code, text = run(tmp_path, ["C6 mid vss 30f", "C7 mid b 1.5f", "C8 mid xtwo_inner 0.5f", "C9 a vss 0.05f"])
    assert code == 0
    assert "cw_mid_vss mid vss 30.50f" in text
    assert "cw_b_mid b mid 1.50f" in text
    assert "cw_a_vss" not in text
    assert "60f" not in text
    assert "cj_well mid vdd 0.2p" in text


def test_a_flat_extraction_below_its_blocks_fails(tmp_path):
    code, text = run(tmp_path, ["C6 mid vss -3f"])
    assert code == 1
    assert "60f" in text


def test_a_channel_without_its_wire_section_fails(tmp_path):
    (tmp_path / "flat.spice").write_text(flat([]))
    (tmp_path / "stage.spice").write_text(STAGE)
    (tmp_path / "pair.spice").write_text(CHANNEL.replace("* end of wires\n", ""))
    code = wires.main([str(tmp_path / "flat.spice"), "--channel", str(tmp_path / "pair.spice"),
                       "--cell", "pair", "--block", str(tmp_path / "stage.spice")])
    assert code == 1


def test_a_block_without_its_extraction_fails(tmp_path):
    (tmp_path / "flat.spice").write_text(flat([]))
    (tmp_path / "pair.spice").write_text(CHANNEL)
    code = wires.main([str(tmp_path / "flat.spice"), "--channel", str(tmp_path / "pair.spice"), "--cell", "pair"])
    assert code == 1

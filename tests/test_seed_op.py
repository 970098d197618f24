import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

import seed_op  # noqa: E402

DECK = """title line
vd5 d5 0 0
rrep1 hp rep1 1e12
xdut a b ddta
.nodeset v(a)=0.1
.control
op
.endc
.end
"""

CELLS = """.subckt other a b
XM12 a bias dda_m1 dda_m1 sg13_lv_pmos w=0.5u l=4u
.ends
.subckt ddta yp1 g vdd vss
XM12 yp1 dda_bias1 dda_m1 dda_m1 sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XM33 dda_g1 dda_bias1 dda_m1 dda_m1 sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XM80 vdd dda_m1 dda_bias1 vss sg13_lv_nmos w=0.15u l=20u ng=1 m=1
XM3 dda_s dda_a vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
.ends
"""


def test_split_deck_keeps_circuit_and_control_apart():
    circuit, control = seed_op.split_deck(DECK)
    assert control == ["op"]
    assert circuit[0] == "title line" and circuit[-1] == ".end"
    assert not any(line.startswith(".control") for line in circuit)


@pytest.mark.parametrize("text", ["t\n.control\nop\n.end\n", "t\nv1 a 0 1\n", "t\n.endc\n.end\n"])
def test_split_deck_refuses_a_broken_deck(text):
    with pytest.raises(seed_op.SeedError):
        seed_op.split_deck(text)


def test_seeds_go_across_each_migd_half_of_the_ddta_only():
    seeded = seed_op.add_seeds(CELLS, "1e7")
    seeds = [line for line in seeded.splitlines() if line.startswith("Rseed")]
    assert seeds == ["Rseed_XM12 yp1 dda_m1 1e7", "Rseed_XM33 dda_g1 dda_m1 1e7"]
    assert seeded.index("Rseed_XM12") > seeded.index(".subckt ddta")


def test_seeds_need_a_ddta_with_midpoints():
    with pytest.raises(seed_op.SeedError):
        seed_op.add_seeds(".subckt other a\n.ends\n", "1e7")
    with pytest.raises(seed_op.SeedError):
        seed_op.add_seeds(".subckt ddta a\nXM3 a b c c sg13_lv_pmos\n.ends\n", "1e7")


def test_read_values_drops_device_nodes_and_branches(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("hp = 4.5e-01\nvsup#branch = -1e-5\nn.x1.xm1.nsg13_lv_nmos#gp = 3e-1\nbp = 5.25e-01\n")
    assert seed_op.read_values(str(path)) == {"hp": 0.45, "bp": 0.525}


@pytest.mark.parametrize("text", ["", "hp is 0.45\n", "hp = high\n", "hp = nan\n", "hp = 1e6\n"])
def test_read_values_refuses_garbled_or_empty_input(tmp_path, text):
    path = tmp_path / "values.txt"
    path.write_text(text)
    with pytest.raises(seed_op.SeedError):
        seed_op.read_values(str(path))


def test_read_values_refuses_a_missing_file(tmp_path):
    with pytest.raises(seed_op.SeedError):
        seed_op.read_values(str(tmp_path / "none.txt"))


def test_set_sources_sets_a_source_and_a_resistor():
    circuit, _ = seed_op.split_deck(DECK)
    out = seed_op.set_sources(circuit, ["vd5=0.9", "rrep1=1e-3"])
    assert "vd5 d5 0 dc 0.9" in out
    assert "rrep1 hp rep1 1e-3" in out


@pytest.mark.parametrize("setting", ["vd9=1", "vd5", "vd5=high", "xdut=1"])
def test_set_sources_refuses_an_unknown_name_or_value(setting):
    circuit, _ = seed_op.split_deck(DECK)
    with pytest.raises(seed_op.SeedError):
        seed_op.set_sources(circuit, [setting])


def test_seeded_deck_replaces_the_nodesets_before_end():
    circuit, _ = seed_op.split_deck(DECK)
    lines = seed_op.seeded_deck(circuit, {"b": 0.25, "a": 0.5}).splitlines()
    assert lines[-1] == ".end"
    assert lines[-3:-1] == [".nodeset v(a)=5.000000000e-01", ".nodeset v(b)=2.500000000e-01"]
    assert ".nodeset v(a)=0.1" not in lines
    assert not any(line.startswith(".control") for line in lines)


def test_a_failed_call_leaves_no_seeded_deck_from_an_earlier_one(tmp_path):
    (tmp_path / "seeded.sp").write_text("earlier code\n")
    (tmp_path / "run.sp").write_text("title\nr1 a 0 1k\n")
    assert seed_op.main((), str(tmp_path)) == 1
    assert not (tmp_path / "seeded.sp").exists()


def _deck(folder):
    (folder / "run.sp").write_text("title\nr1 a 0 1k\n.end\n")


def test_a_later_failed_step_leaves_the_last_converged_seed(tmp_path, monkeypatch):
    _deck(tmp_path)
    answers = {"1e6": {"a": 0.1}, "1e7": {"a": 0.2}, "1e8": {"a": 0.3}, "1e9": None, "1e10": {"a": 9.0}}
    monkeypatch.setattr(seed_op, "solve_seed", lambda circuit, ohms, folder, start: answers[ohms])
    assert seed_op.main((), str(tmp_path)) == 0
    text = (tmp_path / "seeded.sp").read_text()
    assert ".nodeset v(a)=3.000000000e-01" in text
    assert "9.000000000e+00" not in text


def test_a_failed_first_step_leaves_no_seed(tmp_path, monkeypatch):
    _deck(tmp_path)
    monkeypatch.setattr(seed_op, "solve_seed", lambda circuit, ohms, folder, start: None)
    assert seed_op.main((), str(tmp_path)) == 1
    assert not (tmp_path / "seeded.sp").exists()

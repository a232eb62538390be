from pathlib import Path

import numpy as np
import pytest

from handrail.netlist import add_mismatch, flatten, nodes

CASES = Path(__file__).parent / "cases"


def case_lines(*names):
    return [line for name in names for line in (CASES / name).read_text().splitlines()]


def test_flat_stage_matches_hierarchy(spice):
    deck = case_lines("flatten_cells.sp", "flatten_top.sp")
    nested = spice("nested", deck)
    flat = spice("flat", flatten(["stage"] + deck)[1:])
    assert set(flat) == set(nested)
    assert "v(x2.xb.src)" in flat
    for name in flat:
        assert np.allclose(flat[name], nested[name], rtol=0, atol=1e-6), name
    assert np.ptp(flat["v(out2)"]) > 0.5


def test_coupling_renamed_with_its_inductors(spice):
    deck = case_lines("flatten_coupled.sp")
    lines = flatten(["coupled"] + deck)[1:]
    assert "k.x1.xb.k1 l.x1.xb.l1 l.x1.xb.l2 0.6" in lines
    nested = spice("nested", deck, models=False)
    flat = spice("flat", lines, models=False)
    assert set(flat) == set(nested)
    for name in flat:
        assert np.allclose(np.interp(nested["time"], flat["time"], flat[name]), nested[name],
                           rtol=0, atol=1e-6), name
    assert np.max(np.abs(flat["v(out)"])) > 0.05


def test_flatten_lines():
    deck = [
        "r1 title line",
        "* comment",
        ".subckt cell a b vdd vss",
        "Nin1 a b mid vss nmos_lvt $ input",
        "+ l=21n nfin=2",
        "C1 mid vss {cwire} ; wire",
        ".ends",
        "XTop in 0 vdd vss cell",
        ".control",
        'echo "x = $&x"',
        ".endc",
    ]
    assert flatten(deck) == [
        "r1 title line",
        "n.xtop.nin1 in 0 xtop.mid vss nmos_lvt l=21n nfin=2",
        "c.xtop.c1 xtop.mid vss {cwire}",
        ".control",
        'echo "x = $&x"',
        ".endc",
    ]


def test_behavioural_sources_only_at_the_top():
    top = ["title", "bck ck_src 0 v=(0.7*min(max((time-1e-10)*1e+11,0),1))", "rck ck_src ck 40"]
    assert flatten(top)[1] == "bck ck_src 0 v=(0.7*min(max((time-1e-10)*1e+11,0),1))"
    inside = ["title", ".subckt cell a", "b1 a 0 v=v(a)*2", ".ends", "x1 n cell"]
    with pytest.raises(ValueError, match="inside a subcircuit"):
        flatten(inside)


def test_first_subcircuit_definition_wins():
    deck = ["load", ".subckt load a", "R1 a 0 100", ".ends", ".subckt load a", "R1 a 0 300", ".ends", "x1 n load"]
    assert flatten(deck) == ["load", "r.x1.r1 n 0 100"]


@pytest.mark.parametrize("deck, message", [
    (["Q1 c b e npn"], "unknown element letter"),
    (["x1 a b nosuch"], "unknown subcircuit"),
    ([".subckt cell a b", "R1 a b 1k", ".ends", "x1 a cell"], "1 nodes"),
    ([".subckt cell a b params: r=1", ".ends"], "parameters"),
    ([".subckt cell a", "x1 a cell", ".ends", "x0 n cell"], "itself"),
    ([".subckt cell a", "R1 a 0 1k"], "no .ends"),
    (["R1 a b"], "nodes and a value"),
    (["K1 L1 C2 0.5"], "two inductors"),
    (["+ l=21n"], "continuation"),
])
def test_garbled_deck_raises(deck, message):
    with pytest.raises(ValueError, match=message):
        flatten(["garbled"] + deck)
    with pytest.raises(ValueError, match="empty"):
        flatten([])


def devices(count):
    return [f"n.x{k}.nn d{k} g s vss nmos_lvt l=21n nfin=2" for k in range(count)]


def test_draw_follows_the_path_not_the_order():
    _, forward = add_mismatch(devices(20) + ["r1 a b 1k"], seed=3)
    lines, backward = add_mismatch(devices(30)[::-1], seed=3)
    assert all(backward[path] == shift for path, shift in forward.items())
    assert lines[-1] == f"n.x0.nn d0 g s vss nmos_lvt l=21n nfin=2 delvtrand={-backward['n.x0.nn']:.6e}"


def test_seeds_differ():
    _, first = add_mismatch(devices(20), seed=1)
    _, second = add_mismatch(devices(20), seed=2)
    assert all(first[path] != second[path] for path in first)


def test_mismatch_statistics():
    _, shifts = add_mismatch(devices(2000), seed=1)
    values = np.array(list(shifts.values()))
    assert abs(np.std(values) - 0.015) < 0.0015
    assert abs(np.mean(values)) < 0.0015


def test_only_lvt_devices_and_once():
    lines, shifts = add_mismatch(["nx d g s b nmos_rvt l=21n", "r1 a b 1k"], seed=1)
    assert shifts == {} and lines == ["nx d g s b nmos_rvt l=21n", "r1 a b 1k"]
    with pytest.raises(ValueError, match="already"):
        add_mismatch(["nx d g s b pmos_lvt l=21n delvtrand=0.01"], seed=1)
    with pytest.raises(ValueError, match="twice"):
        add_mismatch(devices(2) * 2, seed=1)


def drain_currents(spice, name, lines):
    vectors = spice(name, ["vdd vdd 0 0.7"] + lines + [".op"])
    return {key: abs(value[0]) for key, value in vectors.items() if key.startswith("i(vd")}


def test_delvtrand_lowers_threshold_magnitude(spice):
    current = drain_currents(spice, "delvtrand", [
        "vdn dn 0 0.7", "vdp dp 0 0",
        "vgn1 gn1 0 0.45", "vgn0 gn0 0 0.50", "vgp1 gp1 0 0.25", "vgp0 gp0 0 0.20",
        "nn1 dn gn1 0 0 nmos_lvt l=21n nfin=2 delvtrand=0.05",
        "vdn0 dn0 0 0.7", "nn0 dn0 gn0 0 0 nmos_lvt l=21n nfin=2",
        "np1 dp gp1 vdd vdd pmos_lvt l=21n nfin=2 delvtrand=0.05",
        "vdp0 dp0 0 0", "np0 dp0 gp0 vdd vdd pmos_lvt l=21n nfin=2",
    ])
    assert current["i(vdn)"] == pytest.approx(current["i(vdn0)"], rel=0.02)
    assert current["i(vdp)"] == pytest.approx(current["i(vdp0)"], rel=0.02)


def test_drawn_shift_acts_as_threshold(spice):
    lines, shift = add_mismatch(["nn1 dn g 0 0 nmos_lvt l=21n nfin=2",
                                 "np1 dp gp vdd vdd pmos_lvt l=21n nfin=2"], seed=11, sigma=0.05)
    assert min(abs(value) for value in shift.values()) > 0.01
    current = drain_currents(spice, "shifted", lines + [
        "vg g 0 0.5", "vgp gp 0 0.2", "vdn dn 0 0.7", "vdp dp 0 0",
        f"vgn0 gn0 0 {0.5 - shift['nn1']}", "vdn0 dn0 0 0.7", "nn0 dn0 gn0 0 0 nmos_lvt l=21n nfin=2",
        f"vgp0 gp0 0 {0.2 + shift['np1']}", "vdp0 dp0 0 0", "np0 dp0 gp0 vdd vdd pmos_lvt l=21n nfin=2",
    ])
    assert current["i(vdn)"] == pytest.approx(current["i(vdn0)"], rel=0.02)
    assert current["i(vdp)"] == pytest.approx(current["i(vdp0)"], rel=0.02)


def test_nodes_of_a_flat_deck():
    lines = ["rx title is no resistor", "vdd vdd 0 0.7", "r.x1.r1 vdd x1.mid 1k", "c.x1.c1 x1.mid gnd 1f",
             "n.x1.n1 x1.out x1.mid 0 0 nmos_lvt l=21n nfin=2", ".ic v(x1.out)=0", ".control", "let r = 1",
             ".endc", "k.x1.k1 l.x1.l1 l.x1.l2 0.5", "l.x1.l1 X1.Out vdd 1n"]
    assert nodes(lines) == ["vdd", "x1.mid", "x1.out"]


def test_nodes_of_a_garbled_element_fail():
    with pytest.raises(ValueError, match="4 nodes"):
        nodes(["title", "n1 d g s nmos_lvt"])

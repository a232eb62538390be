import re
import shutil
from pathlib import Path

import pytest

from handrail import tx_window
from handrail.deck import launch

STANDIN = Path(__file__).resolve().parent / "cases" / "tx_window_standin.sp"
PARAMETERS = ".param vdd=0.7 vddq=0.7 res_scale=1 cap_scale=1"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def standin_circuit(text):
    ports = " ".join(f"d{i}" for i in range(16))
    return "\n".join([*text.splitlines(), f"Xser {ports} word_clk y vdd_ser 0 serializer_standin"])


def run_bench(folder, standin_text):
    """Run the bench's own control code on a stand-in serializer; return ngspice's exit code and output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, body = tx_window.bench_deck(circuit=standin_circuit(standin_text)).split("\n", 1)
    (folder / "deck.sp").write_text("\n".join([title, PARAMETERS, body]))
    status = launch(folder, "deck.sp", folder / "deck.log", timeout=1800)
    return status, (folder / "deck.log").read_text(errors="replace")


def test_committed_bench_is_generated():
    assert tx_window.BENCH.read_text() == tx_window.bench_deck()


def test_word_sources_start_on_the_pattern_and_change_at_the_shift():
    lines = tx_window.word_sources()
    assert lines[0] == "Vd0 d0_src 0 PULSE({vdd} 0 {1495p+shift} 10p 10p 990p 2000p)"
    assert lines[2] == "Vd1 d1_src 0 PULSE(0 {vdd} {1495p+shift} 10p 10p 990p 2000p)"
    assert len(lines) == 32


@pytest.mark.parametrize("pattern", [(1, 0) * 7 + (1,), (1, 0) * 7 + (1, 2), (1, 1, 0, 0) * 4])
def test_garbled_pattern_raises(pattern):
    with pytest.raises(ValueError):
        tx_window.word_sources(pattern)


def test_no_let_line_holds_a_redirection():
    # ngspice reads > and < in a let line as file redirection, so a comparison there must be gt or lt
    lets = [line for line in tx_window.bench_deck().splitlines() if line.strip().startswith("let ")]
    assert lets and not [line for line in lets if re.search(r"[<>]", line)]


def test_known_window_of_a_standin(tmp_path):
    code, output = run_bench(tmp_path, STANDIN.read_text())
    assert code == 0, output[-2000:]
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    assert figures["tx_setup_ps"] == pytest.approx(-149, abs=1.5)
    assert figures["tx_hold_ps"] == pytest.approx(400, abs=1.5)
    assert figures["load_first_open_ps"] == pytest.approx(20, abs=0.5)
    assert figures["load_first_close_ps"] == pytest.approx(150, abs=0.5)
    assert figures["load_second_open_ps"] == pytest.approx(300, abs=0.5)
    assert figures["load_second_close_ps"] == pytest.approx(400, abs=0.5)
    assert figures["mux_delay_ps"] == pytest.approx(2, abs=0.5)


def test_standin_with_two_bits_swapped_fails(tmp_path):
    text = STANDIN.read_text().replace("v(h0)*v(s0) + v(h1)*v(s1)", "v(h0)*v(s1) + v(h1)*v(s0)")
    code, output = run_bench(tmp_path, text)
    assert code != 0
    assert "error: words not serialized whole at the reference shift" in output


def test_standin_without_a_second_load_fails(tmp_path):
    code, output = run_bench(tmp_path, STANDIN.read_text().replace("load_second", "load_late"))
    assert code != 0
    assert "error: load_second does not open" in output

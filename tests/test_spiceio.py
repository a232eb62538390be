import io
from pathlib import Path

import numpy as np
import pytest

from handrail.deck import launch
from handrail.spiceio import check_log, read_raw, read_reply

CASES = Path(__file__).parent / "cases"

DIVIDER = [
    "vin in 0 1",
    "vsense in mid 0",
    "r1 mid out 1k",
    "r2 out 0 3k",
]


@pytest.fixture(params=["binary", "ascii"])
def divider_raw(request, spice):
    options = [".options filetype=ascii"] if request.param == "ascii" else []
    spice("divider", DIVIDER + options + [".tran 10p 100p"], models=False)
    return spice.folder / "divider.raw"


def test_read_transient(divider_raw):
    vectors = read_raw(divider_raw)
    assert set(vectors) == {"time", "v(in)", "v(mid)", "v(out)", "i(vsense)", "i(vin)"}
    assert vectors["time"][-1] == pytest.approx(100e-12)
    assert np.allclose(vectors["v(out)"], 0.75, atol=1e-12)
    assert np.allclose(vectors["i(vsense)"], 0.25e-3, rtol=1e-9)
    assert np.allclose(vectors["i(vin)"], -0.25e-3, rtol=1e-9)


def test_read_dc(spice):
    vectors = spice("sweep", DIVIDER + [".dc vin 0 1 0.25"], models=False)
    assert np.allclose(vectors["v(v-sweep)"], [0, 0.25, 0.5, 0.75, 1])
    assert np.allclose(vectors["v(out)"], [0, 0.1875, 0.375, 0.5625, 0.75])


def test_truncated_raw_raises(divider_raw, tmp_path):
    content = divider_raw.read_bytes()
    last_line = content.rindex(b"\n", 0, len(content) - 1) + 1
    for size in (len(content) - 12, last_line):
        cut = tmp_path / "cut.raw"
        cut.write_bytes(content[:size])
        with pytest.raises(ValueError, match="truncated"):
            read_raw(cut)


def test_second_plot_raises(divider_raw, tmp_path):
    twice = tmp_path / "twice.raw"
    twice.write_bytes(divider_raw.read_bytes() * 2)
    with pytest.raises(ValueError, match="second plot"):
        read_raw(twice)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 59", b"No. Points: 0 ", "no points"),
    (b"Flags: real", b"Flags: cplx", "not a real plot"),
    (b"Variables:\n", b"Vars:\n", "variable"),
])
def test_garbled_header_raises(divider_raw, tmp_path, old, new, message):
    content = divider_raw.read_bytes()
    assert old in content
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(content.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        read_raw(garbled)


def test_nan_raises(tmp_path, spice):
    spice("divider", DIVIDER + [".options filetype=ascii", ".tran 10p 100p"], models=False)
    content = (spice.folder / "divider.raw").read_text()
    garbled = tmp_path / "nan.raw"
    garbled.write_text(content.replace("7.500000000000000e-01", "nan", 1))
    with pytest.raises(ValueError, match="NaN"):
        read_raw(garbled)


def test_missing_or_empty_raw_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(ValueError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def test_logs():
    check_log(CASES / "ngspice_tran_ok.log")
    with pytest.raises(RuntimeError, match="not a valid resistor"):
        check_log(CASES / "ngspice_invalid_line.log")
    with pytest.raises(RuntimeError, match="Timestep too small"):
        check_log(CASES / "ngspice_timestep_too_small.log")
    with pytest.raises(FileNotFoundError):
        check_log(CASES / "no_such.log")


def test_live_failures(spice):
    with pytest.raises(RuntimeError, match="nmos_lvt"):
        spice("nomodel", ["vd d 0 0.7", "Nn d d 0 0 nmos_lvt l=21n nfin=1", ".op"], models=False)
    with pytest.raises(RuntimeError, match="unknown subckt"):
        spice("nosubckt", ["vd d 0 0.7", "x1 d nosuch", ".op"], models=False)
    with pytest.raises(RuntimeError, match="measure"):
        spice("badmeas", DIVIDER + [".control", "tran 10p 100p", "meas tran vo find v(out) at=500p",
                                    'echo "vo = $&vo"', ".endc"], models=False)


def test_empty_log_raises(tmp_path):
    (tmp_path / "empty.log").write_text("")
    with pytest.raises(RuntimeError, match="no analysis"):
        check_log(tmp_path / "empty.log")


def test_read_ac_as_complex(tmp_path):
    # rc low-pass, 1 kohm and 159.15 pF: the pole is at 1 MHz, where the output is (1 - j) / 2
    deck = ["lowpass deck", "vin in 0 dc 0 ac 1", "r1 in out 1k", "c1 out 0 159.155p", ".ac lin 3 0.5meg 1.5meg",
            ".end"]
    (tmp_path / "lowpass.sp").write_text("\n".join(deck) + "\n")
    launch(tmp_path, "lowpass.sp", tmp_path / "lowpass.log", raw="lowpass.raw", timeout=1800)
    check_log(tmp_path / "lowpass.log")
    vectors = read_raw(tmp_path / "lowpass.raw", complex_data=True)
    assert np.allclose(vectors["frequency"].real, [0.5e6, 1e6, 1.5e6])
    assert vectors["v(out)"][1] == pytest.approx(0.5 - 0.5j, abs=1e-4)
    with pytest.raises(ValueError, match="not a real plot"):
        read_raw(tmp_path / "lowpass.raw")


def test_real_plot_read_as_complex_fails(divider_raw):
    with pytest.raises(ValueError, match="not a complex plot"):
        read_raw(divider_raw, complex_data=True)


# replies of an interactive ngspice

def reply_stream(*lines):
    return io.StringIO("".join(f"{line}\n" for line in lines))


def test_reply_ends_at_its_mark():
    stream = reply_stream("ngspice 4 -> tran 10p 1n", "No. of Data Rows : 108", "ngspice 5 -> echo @@reply2",
                          "@@reply2", "left for the next reply")
    log = io.StringIO()
    assert read_reply(stream, "@@reply2", log) == ["ngspice 4 -> tran 10p 1n", "No. of Data Rows : 108",
                                                   "ngspice 5 -> echo @@reply2"]
    assert log.getvalue().splitlines()[-1] == "@@reply2"
    assert stream.readline() == "left for the next reply\n"


def test_reply_of_another_mark_does_not_end_it():
    with pytest.raises(RuntimeError, match="ended before it replied @@reply3"):
        read_reply(reply_stream("@@reply2", "@@reply31", "x @@reply3"), "@@reply3")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.125e-10, timestep = 6.25e-24: trouble with node \"cal\"",
    "tran simulation(s) aborted",
    "Error: no such vector v(q9p)",
])
def test_reply_with_a_failure_fails(line):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        read_reply(reply_stream("ngspice 7 -> tran 1p 181p 0 2p uic", line, "@@reply1"), "@@reply1")


def test_paused_transient_is_no_failure():
    lines = ["1 : condition met: stop  when time > 1.45e-10", "doAnalyses: pause requested", "",
             "tran simulation interrupted"]
    assert read_reply(reply_stream(*lines, "@@reply9"), "@@reply9") == lines

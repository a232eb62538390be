import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from handrail.deck import launch

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "channel"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

LOSS_FREQUENCY = 8e9

# pulse of one UI, 10 ps edges, 50 % width 62.5 ps
PULSE_DELAY = 50e-12
PULSE_EDGE = 10e-12
PULSE_TOP = 52.5e-12

AC_STEP = 100e6
AC_STOP = 100e9


def run_ngspice(folder, deck, outputs):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n")
    (folder / "deck.cir").write_text(deck)
    status = launch(folder, "deck.cir", folder / "deck.log", timeout=1800)
    log = (folder / "deck.log").read_text(errors="replace")

    # ngspice can stop with exit code 0, so every output file must be there and full
    if status != 0 or "error" in log.lower():
        raise RuntimeError(f"ngspice failed:\n{log[-2000:]}")
    tables = []
    for name in outputs:
        path = folder / name
        if not path.exists():
            raise RuntimeError(f"ngspice wrote no {name}:\n{log[-2000:]}")
        table = np.loadtxt(path, skiprows=1, ndmin=2)
        if table.shape[0] < 2:
            raise RuntimeError(f"{name} holds no data")
        tables.append(table)
    return tables


def complex_columns(table):
    return [table[:, i] + 1j * table[:, i + 1] for i in range(1, table.shape[1], 2)]


TERMINATED_NEIGHBOURS = """
ra{n} an{n} 0 40
rb{n} bn{n} 0 40
rc{n} af{n} 0 40
rd{n} bf{n} 0 40
"""

AC_DECK = f"""trace in a 40 ohm system
.include {CHANNEL}/trace.sp

* matched, driven on the victim's near end
vm src 0 dc 0 ac 1
rm src vn1 40
x1 an1 vn1 bn1 af1 vf1 bf1 0 dq_trace3
rl1 vf1 0 40
{TERMINATED_NEIGHBOURS.format(n=1)}
* far end open and shorted
vo vn2 0 dc 0 ac 1
x2 an2 vn2 bn2 af2 vf2 bf2 0 dq_trace3
{TERMINATED_NEIGHBOURS.format(n=2)}
vs vn3 0 dc 0 ac 1
x3 an3 vn3 bn3 af3 0 bf3 0 dq_trace3
{TERMINATED_NEIGHBOURS.format(n=3)}
* clock trace, matched
vw srcw 0 dc 0 ac 1
rw srcw wn 40
xw wn wf 0 wck_trace
rwl wf 0 40

.control
set wr_singlescale
set wr_vecnames
ac lin {int(AC_STOP / AC_STEP) + 1} 0 {AC_STOP:g}
let s21 = 2 * v(vf1)
let next = 2 * v(an1)
let fext = 2 * v(af1)
let z_open = -v(vn2) / i(vo)
let z_short = -v(vn3) / i(vs)
let s21_wck = 2 * v(wf)
wrdata ac.txt s21 next fext z_open z_short s21_wck
.endc
.end
"""

TRAN_DECK = f"""trace pulse response
.include {CHANNEL}/trace.sp
vp src 0 pulse(0 1 {PULSE_DELAY:g} {PULSE_EDGE:g} {PULSE_EDGE:g} {PULSE_TOP:g})
rp src vn 40
x1 an vn bn af vf bf 0 dq_trace3
rl vf 0 40
ra an 0 40
rb bn 0 40
rc af 0 40
rd bf 0 40
.control
set wr_singlescale
set wr_vecnames
tran 0.1p 2.5n 0 0.25p
wrdata tran.txt v(vf)
.endc
.end
"""


@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    (table,) = run_ngspice(tmp_path_factory.mktemp("ac"), AC_DECK, ["ac.txt"])
    f = table[:, 0]
    s21, next_, fext, z_open, z_short, s21_wck = complex_columns(table)
    return {"f": f, "s21": s21, "next": next_, "fext": fext, "z_open": z_open,
            "z_short": z_short, "s21_wck": s21_wck}


def at(ac, name, frequency):
    return ac[name][np.argmin(abs(ac["f"] - frequency))]


def db(x):
    return 20 * np.log10(abs(x))


def test_victim_loss_at_8ghz(ac):
    assert abs(-db(at(ac, "s21", LOSS_FREQUENCY)) - 6.0) < 0.3


def test_loss_rises_with_frequency(ac):
    losses = [-db(at(ac, "s21", f)) for f in (1e9, 4e9, 8e9, 16e9)]
    assert np.all(np.diff(losses) > 0)
    assert 1.0 < losses[0] < 2.5


def test_clock_trace_loss_at_8ghz(ac):
    assert abs(-db(at(ac, "s21_wck", LOSS_FREQUENCY)) - 6.0) < 0.3


def test_impedance_from_open_and_short(ac):
    # Z0 = sqrt(Zopen * Zshort) at 8 GHz, neighbours terminated at both ends
    z0 = np.sqrt(at(ac, "z_open", LOSS_FREQUENCY) * at(ac, "z_short", LOSS_FREQUENCY))
    assert abs(abs(z0) - 40) < 0.05 * 40


def test_delay_at_8ghz(ac):
    phase = np.unwrap(np.angle(ac["s21"]))
    index = np.argmin(abs(ac["f"] - LOSS_FREQUENCY))
    delay = -phase[index] / (2 * np.pi * ac["f"][index])
    assert abs(delay - 100e-12) < 5e-12


def test_near_end_crosstalk_at_8ghz(ac):
    # (kL + kC) / 4 with k = 0.05 gives -32 dB, and far-end crosstalk stays well below it
    assert abs(db(at(ac, "next", LOSS_FREQUENCY)) + 32) < 2
    assert db(at(ac, "fext", LOSS_FREQUENCY)) < -38


def test_pulse_response_against_ac(ac, tmp_path):
    (table,) = run_ngspice(tmp_path, TRAN_DECK, ["tran.txt"])
    time, far = table[:, 0], table[:, 1]

    f = ac["f"]
    width = PULSE_TOP + PULSE_EDGE
    centre = PULSE_DELAY + PULSE_EDGE + PULSE_TOP / 2
    spectrum = width * np.sinc(f * width) * np.sinc(f * PULSE_EDGE) * np.exp(-2j * np.pi * f * centre)
    response = ac["s21"] / 2 * spectrum

    # zero padding gives 0.25 ps samples
    points = 2 * (len(f) - 1) * 20
    step = 1 / (points * AC_STEP)
    expected = points * AC_STEP * np.fft.irfft(response, points)
    grid = np.arange(points) * step
    window = grid < time[-1]
    simulated = np.interp(grid[window], time, far)

    peak = far.max()
    assert 0.3 < peak < 0.4
    assert abs(grid[np.argmax(expected)] - time[np.argmax(far)]) < 2e-12
    assert np.max(abs(simulated - expected[window])) < 0.01 * peak


def test_package_resonance(tmp_path):
    deck = f"""package supply impedance
.include {CHANNEL}/package.sp
x1 0 0 vddq_die vss_die tx_package
iin vss_die vddq_die dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
ac dec 400 10e6 10e9
wrdata z.txt v(vddq_die, vss_die)
.endc
.end
"""
    (table,) = run_ngspice(tmp_path, deck, ["z.txt"])
    f, (z,) = table[:, 0], complex_columns(table)
    peak = np.argmax(abs(z))
    assert abs(f[peak] - 356e6) < 20e6
    assert 0.8 < abs(z[peak]) < 1.3


def test_trace_matches_its_generator(tmp_path):
    sys.path.insert(0, str(CHANNEL))
    try:
        import make_trace
    finally:
        sys.path.pop(0)
    make_trace.write(make_trace.solve(), tmp_path / "trace.sp")
    assert (tmp_path / "trace.sp").read_text() == (CHANNEL / "trace.sp").read_text()


def test_broken_deck_fails(tmp_path):
    deck = "broken\nr1 a 0\n.control\nop\nwrdata x.txt v(a)\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        run_ngspice(tmp_path, deck, ["x.txt"])

"""Tests of the sweeps and sequences that the benches write for the datasheet"""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from emmol.lna_bench import (
    BAND_915, BenchError, band_868, noise_lines, read_table, simulate, source_resistor, sparameter_lines, sweep_table,
    value_at,
)

ROOT = Path(__file__).resolve().parents[1]
SWEEP = (0.6e9, 1.2e9, 7)
FREQUENCIES = [0.6e9 + index * 0.1e9 for index in range(7)]


@pytest.fixture
def env(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    return {"folder": tmp_path}


def resistive_sparameters(series_ohm, shunt_ohm, z0=50.0):
    # series resistor from port 1, shunt resistor at port 2, from the ABCD matrix
    a, b, c, d = 1 + series_ohm / shunt_ohm, series_ohm, 1 / shunt_ohm, 1.0
    denominator = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / z0 - c * z0 + d) / denominator
    return [20 * math.log10(abs(value)) for value in (s11, s21, s22)]


def test_sparameters_of_an_unequal_pad(env):
    # the pad is unequal on its two sides, so swapped ports or a lost factor of 2 show
    series_ohm, shunt_ohm = 50.0, 200.0
    lines = [
        f"rseries rfin rfout {series_ohm}",
        f"rshunt rfout 0 {shunt_ohm}",
        "vport1 rfin 0 dc 0 ac 1 portnum 1 z0=50",
        "vport2 rfout 0 dc 0 ac 0 portnum 2 z0=50",
    ]
    simulate(env, "pad", lines, sparameter_lines("pad.txt", SWEEP))
    table = sweep_table(env, "pad", "pad.txt", ("frequency", "s11_db", "s21_db", "s22_db"), SWEEP[2])

    # compare with the pad's own figures, S11 -10.88, S21 -4.86 and S22 -16.90 dB
    expected = resistive_sparameters(series_ohm, shunt_ohm)
    assert expected == pytest.approx([-10.881, -4.861, -16.902], abs=1e-3)
    assert table["frequency"] == pytest.approx(FREQUENCIES, rel=1e-9)
    for name, value in zip(("s11_db", "s21_db", "s22_db"), expected):
        assert table[name] == pytest.approx([value] * SWEEP[2], abs=1e-3)
    assert value_at(table, "s21_db", 0.9e9) == pytest.approx(expected[1], abs=1e-3)


@pytest.mark.parametrize("band, frequencies", [
    (BAND_915, (915e6,)),
    (band_868(), (863e6, 866.5e6, 870e6)),
])
def test_band_sweeps_hold_their_points(env, band, frequencies):
    # the bench reads its sweeps at the centre, and the 868 MHz band keeps both edges as points too
    print(f"running the sweeps of {band.top} on a resistive pad")
    pad = ["rseries rfin rfout 50", "rshunt rfout 0 200"]
    ports = ["vport1 rfin 0 dc 0 ac 1 portnum 1 z0=50", "vport2 rfout 0 dc 0 ac 0 portnum 2 z0=50"]
    simulate(env, "pad", pad + ports, sparameter_lines("pad.txt", band.sparameter_sweep))
    sparameters = sweep_table(env, "pad", "pad.txt", ("frequency", "s11_db", "s21_db", "s22_db"),
                              band.sparameter_sweep[2])
    source = ["vsource source 0 dc 0 ac 1", "rsource source rfin 50", "rload rfout 0 50 noisy=0", ".temp 16.85"]
    simulate(env, "network", ["rseries rfin rfout 50"] + source, noise_lines("network.txt", 50.0, band.noise_sweep))
    noise = sweep_table(env, "network", "network.txt", ("frequency", "nf_db"), band.noise_sweep[2])

    assert band.centre_hz in frequencies
    for frequency in frequencies:
        assert value_at(sparameters, "s21_db", frequency) == pytest.approx(-4.861, abs=1e-3)
        assert value_at(noise, "nf_db", frequency) == pytest.approx(10 * math.log10(2.0), abs=2e-3)


def test_868_band_edges():
    band = band_868()
    assert (band.top, band.centre_hz, band.edges_hz) == ("lna_868", 866.5e6, (863e6, 870e6))
    # the in-band S11 sweep steps by 0.5 MHz
    assert (band.edges_hz[1] - band.edges_hz[0]) / (band.edge_points - 1) == 0.5e6


# ngspice 45 gives a resistor with an instance temp the noise of TNOM plus that temp, 317 K for 16.85 C,
# so the benches hold their source at 290 K with dtemp (source_resistor) and the instance method stays a
# listed miss
HOLDS = [
    "circuit",
    pytest.param("instance", marks=pytest.mark.xfail(
        strict=True, reason="a resistor with temp=16.85 is 317 K in .noise under ngspice 45")),
]


@pytest.mark.parametrize("hold", HOLDS)
@pytest.mark.parametrize("series_ohm, shunt_ohm, nf_db", [
    (25.0, None, 10 * math.log10(1.5)),
    (50.0, None, 10 * math.log10(2.0)),
    # a shunt at the input adds source-referred noise of 50^2/200 ohm
    (0.0, 200.0, 10 * math.log10(1 + 50.0 / 200.0)),
])
def test_noise_figure_of_a_resistive_network(env, hold, series_ohm, shunt_ohm, nf_db):
    # hold every resistor at 290 K, so NF is the network's available loss
    temperature = " temp=16.85" if hold == "instance" else ""
    lines = [
        "vsource source 0 dc 0 ac 1",
        f"rsource source rfin 50{temperature}",
        f"rseries rfin rfout {series_ohm or 1e-3}{temperature}",
        "rload rfout 0 50 noisy=0",
    ]
    if shunt_ohm:
        lines.append(f"rshunt rfin 0 {shunt_ohm}{temperature}")
    if hold == "circuit":
        lines.append(".temp 16.85")
    simulate(env, "network", lines, noise_lines("network.txt", 50.0, SWEEP))
    table = sweep_table(env, "network", "network.txt", ("frequency", "nf_db"), SWEEP[2])

    assert table["frequency"] == pytest.approx(FREQUENCIES, rel=1e-9)
    assert table["nf_db"] == pytest.approx([nf_db] * SWEEP[2], abs=2e-3)


@pytest.mark.parametrize("circuit_temp", [-20.0, 27.0, 85.0])
def test_source_resistor_is_at_290_kelvin(env, circuit_temp):
    # a 50 ohm source into a noiseless 50 ohm load reads 0 dB only if the source is at 290 K
    print(f"reading the source's noise at a circuit temperature of {circuit_temp} C")
    corner = dict(env, temp=circuit_temp)
    lines = [
        "vsource source 0 dc 0 ac 1",
        source_resistor(corner, "rsource", "source", "rfout", 50.0),
        "rload rfout 0 50 noisy=0",
        f".temp {circuit_temp}",
    ]
    simulate(corner, "source", lines, noise_lines("source.txt", 50.0, SWEEP))
    table = sweep_table(corner, "source", "source.txt", ("frequency", "nf_db"), SWEEP[2])
    assert table["nf_db"] == pytest.approx([0.0] * SWEEP[2], abs=2e-3)


def test_short_sweep_fails(env):
    (env["folder"] / "short.txt").write_text(" frequency nf_db\n 1e9 3.0\n 1.1e9 3.1\n")
    with pytest.raises(BenchError, match="2 points, expected 7"):
        sweep_table(env, "short", "short.txt", ("frequency", "nf_db"), 7)


GOOD = " time code core_ua\n 0 0 1.5\n 1e-8 16 600.25\n 2e-8 17 -0.5\n"


def test_table_is_read_by_column(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    table = read_table(path, ("time", "code", "core_ua"))
    assert table == {"time": (0.0, 1e-8, 2e-8), "code": (0.0, 16.0, 17.0), "core_ua": (1.5, 600.25, -0.5)}
    assert value_at(table, "core_ua", 1e-8) == 600.25
    with pytest.raises(BenchError, match="no row"):
        value_at(table, "core_ua", 1.5e-8)


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (" time code\n 0 0\n 1e-8 16\n", "has columns time code"),
    (" time code core_ua\n 0 0 1.5\n", "holds 1 rows"),
    (" time code core_ua\n 0 0 1.5\n 1e-8 16\n", "line 3: 2 fields"),
    (" time code core_ua\n 0 0 1.5\n 1e-8 16 abc\n", "line 3: not a number"),
    (" time code core_ua\n 0 0 1.5\n 1e-8 16 nan\n", "line 3: non-finite"),
    (" time code core_ua\n 1e-8 0 1.5\n 0 16 600\n", "does not rise"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        read_table(path, ("time", "code", "core_ua"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError, match="can't be read"):
        read_table(tmp_path / "absent.txt", ("time", "code"))


# supplies loaded by current steps, and the logic's pins driven by hand
TRIM_STAND_IN = """trim sequence stand-in
vrf vdd_rf 0 1.2
vana vdd 0 1.2
vcal vdd_cal 0 1.2
irf vdd_rf 0 pwl(0 0 1u 0 1.01u 600u 7.5u 600u 7.51u 690u 8.5u 690u 8.51u 600u)
iana vdd 0 50u
ical vdd_cal 0 pwl(0 0 3.5u 0 3.51u 700u 11.5u 700u 11.51u 0)
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 pwl(0 0 7.5u 0 7.51u 1.2 8.5u 1.2 8.51u 0)
vcode4 code4 0 pwl(0 0 1u 0 1.01u 1.2)
vsense sense_en 0 pwl(0 0 3.5u 0 3.51u 1.2 11.5u 1.2 11.51u 0)
vdone done 0 pwl(0 0 12.5u 0 12.51u 1.2)
"""


def test_trim_sequence_of_a_stand_in(tmp_path):
    # run the trim bench's own control lines on the stand-in
    deck = (ROOT / "benches" / "trim.sp").read_text()
    control = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
    control = "\n".join(line for line in control.splitlines() if not line.startswith("shell "))
    (tmp_path / "stand_in.sp").write_text(TRIM_STAND_IN + control + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    names = ("time", "code", "core_ua", "sense_ua", "sense_en", "done")
    table = read_table(tmp_path / "trim_sequence.txt", names)

    # compare rows inside each step with the stand-in's levels
    assert len(table["time"]) == 1401
    assert table["time"][1] == pytest.approx(10e-9)
    expected = {
        0.5e-6: (0, 0, 0, 0, 0),
        2e-6: (16, 600, 0, 0, 0),
        5e-6: (16, 600, 700, 1.2, 0),
        8e-6: (24, 690, 700, 1.2, 0),
        10e-6: (16, 600, 700, 1.2, 0),
        13e-6: (16, 600, 0, 0, 1.2),
    }
    for time, row in expected.items():
        values = [value_at(table, name, time) for name in names[1:]]
        assert values == pytest.approx(row, abs=1e-3), f"at {time * 1e6:g} us"

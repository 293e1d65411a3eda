# Post scripts of the LNA's benches

import math
import os
import subprocess
import sys

import pytest

from conftest import ROOT, need, ngspice_failed, run_ngspice

sys.path.insert(0, str(ROOT / "benches"))
import nf290  # noqa: E402


def pad_noise_figure(folder, temperature):
    """ngspice's noise figure of a matched 6.02 dB pi pad (50 ohm) at 2.4 GHz and a circuit temperature."""
    need("ngspice")
    # A pi pad of loss L: shunt arms 50 (L+1)/(L-1), series arm 50 (L^2-1)/(2L), with L the voltage ratio
    ratio = 10 ** (6.02 / 20)
    shunt = 50 * (ratio + 1) / (ratio - 1)
    series = 50 * (ratio ** 2 - 1) / (2 * ratio)
    deck = folder / f"pad_{temperature}.cir"
    deck.write_text("\n".join([
        "* matched 6.02 dB pad",
        f".temp {temperature}",
        "V1 in 0 dc 0 ac 1 portnum 1 z0 50",
        f"R1 in 0 {shunt}",
        f"R2 in out {series}",
        f"R3 out 0 {shunt}",
        "V2 out 0 dc 0 ac 0 portnum 2 z0 50",
        ".control",
        "set num_threads=1",
        "sp lin 1 2.4e9 2.4e9 1",
        "let raw = real(nf)",
        "let loss = -db(s_2_1)",
        "echo nf_raw = $&raw",
        "echo loss = $&loss",
        ".endc",
        ".end", ""]))
    result, values = run_ngspice(deck, ("nf_raw", "loss"), timeout=60)
    if result.returncode != 0 or len(values) != 2:
        ngspice_failed(deck, result)
    return float(values["nf_raw"]), float(values["loss"])


@pytest.mark.parametrize("temperature, expected", [(85, 6.73), (-40, 5.33)])
def test_pad_reads_its_290_kelvin_noise_figure(tmp_path, temperature, expected):
    raw, loss = pad_noise_figure(tmp_path, temperature)
    referred = nf290.refer_to_290(raw, temperature)
    print(f"6.02 dB pad at {temperature} C: loss {loss:.3f} dB, ngspice NF {raw:.3f} dB, at 290 K {referred:.3f} dB")
    assert loss == pytest.approx(6.02, rel=0, abs=0.01)
    assert raw == pytest.approx(6.02, rel=0, abs=0.02), "ngspice refers the source to the circuit's temperature"
    assert referred == pytest.approx(expected, rel=0, abs=0.05)


def test_conversion_by_hand():
    # At 290 K nothing changes; a 3 dB figure at 85 C is 1 + (1.995 - 1) 358.15 / 290
    assert nf290.refer_to_290(3.0, 290 - nf290.KELVIN) == pytest.approx(3.0, rel=1e-12, abs=0)
    hand = 10 * math.log10(1 + (10 ** 0.3 - 1) * 358.15 / 290)
    assert nf290.refer_to_290(3.0, 85.0) == pytest.approx(hand, rel=1e-12, abs=0)
    assert nf290.refer_to_290(0.0, 85.0) == 0.0


@pytest.mark.parametrize("temperature", [None, float("nan"), -273.15, -300.0])
def test_conversion_needs_a_temperature(temperature):
    with pytest.raises(ValueError, match="temperature"):
        nf290.refer_to_290(1.0, temperature)


def run_script(folder, text, temperature="85"):
    if text is not None:
        (folder / "sp_nf.txt").write_text(text)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = temperature
    return subprocess.run([sys.executable, str(ROOT / "benches" / "nf290.py")], capture_output=True, text=True,
                          env=environment, timeout=60)


def test_script_takes_the_worst_point(tmp_path):
    # Unequal values in both orders: the worst of the band is reported
    for text in ("2.4e9 1.2\n2.44e9 1.5\n", "2.4e9 1.5\n2.44e9 1.2\n"):
        result = run_script(tmp_path, text)
        print(result.stdout.strip())
        assert result.returncode == 0
        assert float(result.stdout.split("=")[1]) == pytest.approx(nf290.refer_to_290(1.5, 85.0), rel=1e-4, abs=0)


@pytest.mark.parametrize("text, temperature, message", [
    ("2.4e9 1.2\n", None, "SIGNOFF_TEMP is not set"),
    (None, "85", "wrote no"),
    ("2.4e9 garbled\n", "85", "does not parse"),
    ("", "85", "holds no noise figure"),
    ("2.4e9 1.2\n", "cold", "could not convert"),
])
def test_script_fails_without_its_inputs(tmp_path, text, temperature, message):
    result = run_script(tmp_path, text, temperature)
    print(result.stderr.strip())
    assert result.returncode != 0 and message in result.stderr


# IIP3

import numpy as np  # noqa: E402

import ip3  # noqa: E402
import ip3_floor  # noqa: E402

STEP = 1e-12


def two_tone_files(folder, a1, a3, a5=0.0, noise=0.0, levels=ip3.LEVELS, step=ip3.STEP):
    """Output files of a memoryless amplifier y = a1 x + a3 x^3 + a5 x^5 driven by the bench's two tones.

    x is the voltage that each tone's available power gives across a matched 50 ohm input.
    """
    time = np.arange(0, ip3.START + ip3.WINDOW + step / 2, step)
    rng = np.random.default_rng(1)
    for level in levels:
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        x = amplitude * (np.cos(2 * math.pi * ip3.TONES[0] * time) + np.cos(2 * math.pi * ip3.TONES[1] * time))
        y = a1 * x + a3 * x ** 3 + a5 * x ** 5 + noise * rng.standard_normal(time.size)
        np.savetxt(folder / ip3.file_name(level), np.column_stack([time, y]))


def measured(folder):
    levels, points = ip3.measure(folder)
    return ip3.iip3(levels)


def hand_iip3(a1, a3):
    # The input amplitude where the IM3 line, 3/4 a3 A^3, meets the fundamental, a1 A
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


def lowest_order(freq):
    """Least order |m| + |n| of a product m f1 + n f2 of the bench's tones at freq."""
    grid = ip3.TONES[1] - ip3.TONES[0]
    target, low, high = (round(value / grid) for value in (freq, *ip3.TONES))
    return min(abs(m) + abs(n) for m in range(-40, 41) for n in range(-40, 41) if m * low + n * high == target)


def test_tones_window_and_floor_sit_on_the_grid():
    grid = ip3.TONES[1] - ip3.TONES[0]
    assert grid * ip3.WINDOW == pytest.approx(1, rel=0, abs=1e-9)
    for freq in (*ip3.TONES, *ip3.FLOOR, ip3.TONES[0] - grid, ip3.TONES[1] + grid):
        assert freq * ip3.WINDOW == pytest.approx(round(freq * ip3.WINDOW), rel=0, abs=1e-6)
    # IM3 in the band from 2.400 to 2.4835 GHz, and no product below the 13th order on the floor
    assert 2.400e9 - 1 <= ip3.TONES[0] - grid and ip3.TONES[1] + grid <= 2.4835e9
    orders = {freq: lowest_order(freq) for freq in ip3.FLOOR}
    print(f"lowest order of a product on the floor's frequencies: {orders}")
    assert lowest_order(ip3.TONES[0] - grid) == 3 and min(orders.values()) >= 13
    assert ip3.START >= 5e-9 and round(ip3.WINDOW / ip3.STEP) == 12500


def test_deck_runs_what_the_post_script_reads():
    text = (ROOT / "benches" / "ip3.sch").read_text()
    assert "sin(0 \\{amp\\} 2.425e9)" in text and "sin(0 \\{amp\\} 2.450e9)" in text
    assert "tran 3.2p 60n 0 3.2p" in text
    assert "(time ge 20n) and (time lt 60n)" in text and ip3.START + ip3.WINDOW == pytest.approx(60e-9)
    assert "foreach freq " + " ".join(f"{freq / 1e9:.3f}e9" for freq in ip3.FLOOR) in text
    assert "foreach level " + " ".join(f"{-level:g}" for level in ip3.LEVELS) in text
    assert f"gt {ip3.POINTS}" in text


def test_iip3_of_a_cubic_by_hand(tmp_path):
    # A gain of 10 (20 dB) and a third-order coefficient that puts IIP3 near +5 dBm
    a1, a3 = 10.0, -40.0
    two_tone_files(tmp_path, a1, a3, levels=ip3.LEVELS[:2])
    value, slope, level, bound = measured(tmp_path)
    print(f"cubic: IIP3 {value:.3f} dBm at {level:g} dBm a tone, slope {slope:.3f}; by hand {hand_iip3(a1, a3):.3f} dBm")
    assert not bound and level == -45
    assert slope == pytest.approx(3, rel=0, abs=0.01)
    assert value == pytest.approx(hand_iip3(a1, a3), rel=0, abs=0.05)


def test_steep_slope_steps_down(tmp_path):
    # A strong fifth-order term bends the IM3 slope at the top pair, so the next pair down is taken
    a1, a3, a5 = 10.0, -40.0, -6e5
    two_tone_files(tmp_path, a1, a3, a5, levels=ip3.LEVELS[:3])
    value, slope, level, bound = measured(tmp_path)
    print(f"with a fifth-order term: IIP3 {value:.3f} dBm at {level:g} dBm, slope {slope:.3f}")
    assert level == -50 and abs(slope - 3) <= 0.3 and not bound


def test_product_under_the_floor_gives_a_bound(tmp_path):
    # No third-order term and some noise: IM3 stays in the floor, and the floor's bound is reported
    two_tone_files(tmp_path, 10.0, 0.0, noise=1e-6, levels=ip3.LEVELS[:2])
    value, slope, level, bound = measured(tmp_path)
    print(f"no IM3: bound {value:.2f} dBm at {level:g} dBm")
    assert bound and slope is None and level == -45
    assert value > 0


def test_no_usable_pair_fails():
    # Slopes of 2 at every pair, as a second-order product would give
    levels = {level: (level + 20, 2 * level, -200.0) for level in ip3.LEVELS}
    with pytest.raises(ip3.IP3Error, match="slope of 3"):
        ip3.iip3(levels)


@pytest.mark.parametrize("slope", [3.31, 2.69])
def test_slope_just_past_its_tolerance_fails(slope):
    # IM3 well over the floor at both levels, and no level under them to step to
    levels = {-45.0: (-25.0, -120.0, -200.0), -40.0: (-20.0, -120.0 + 5 * slope, -200.0)}
    with pytest.raises(ip3.IP3Error, match="missing"):
        ip3.iip3(levels)
    levels[-40.0] = (-20.0, -120.0 + 5 * (slope - 0.02 * (slope - 3) / abs(slope - 3)), -200.0)
    value, found, level, bound = ip3.iip3(levels)
    assert not bound and abs(found - 3) <= 0.3 and value == pytest.approx(-45 + 95 / 2)


def test_im3_just_under_the_floor_margin_gives_the_bound():
    levels = {-45.0: (-25.0, -150.0 + ip3.MARGIN - 0.01, -150.0), -40.0: (-20.0, -135.0, -145.0)}
    value, slope, level, bound = ip3.iip3(levels)
    print(f"IM3 0.01 dB under the margin: bound {value:.3f} dBm")
    assert bound and slope is None and value == pytest.approx(-45 + (-25.0 - (-150.0 + ip3.MARGIN)) / 2)
    levels[-45.0] = (-25.0, -150.0 + ip3.MARGIN + 0.01, -150.0)
    levels[-40.0] = (-20.0, levels[-45.0][1] + 15.0, -145.0)
    value, slope, level, bound = ip3.iip3(levels)
    assert not bound and slope == pytest.approx(3.0)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(ip3.IP3Error, match="wrote no"):
        ip3.read(tmp_path / "ip3_40.txt")
    with pytest.raises(ip3.IP3Error, match="wrote no"):
        ip3.measure(tmp_path)
    (tmp_path / "ip3_40.txt").write_text("0 1\nnot numbers\n")
    with pytest.raises(ip3.IP3Error, match="does not parse"):
        ip3.read(tmp_path / "ip3_40.txt")
    (tmp_path / "ip3_45.txt").write_text("0 1\n1e-9 2\n")
    with pytest.raises(ip3.IP3Error, match="samples"):
        ip3.read(tmp_path / "ip3_45.txt")
    with pytest.raises(ip3.IP3Error, match="missing"):
        ip3.iip3({-40.0: (0.0, -80.0, -150.0)})


def test_coarser_steps_fail(tmp_path):
    # Twice the bench's step leaves half the window's samples
    two_tone_files(tmp_path, 10.0, -40.0, levels=ip3.LEVELS[:1], step=2 * ip3.STEP)
    with pytest.raises(ip3.IP3Error, match="under the 12500"):
        ip3.read(tmp_path / "ip3_40.txt")


def test_time_points_just_past_the_cap_fail(tmp_path):
    # Three levels of 20000 rows pass, one row more does not
    two_tone_files(tmp_path, 10.0, -40.0, a5=-6e5, levels=ip3.LEVELS[:3])
    for rows in (20000, 20001):
        # Rows after the window stand for points that the simulator took there
        path = tmp_path / "ip3_50.txt"
        data = np.loadtxt(path)[:ip3.POINTS // 3]
        extra = rows - len(data)
        later = data[-1, 0] + ip3.STEP * np.arange(1, extra + 1)
        np.savetxt(path, np.vstack([data, np.column_stack([later, np.zeros(extra)])]))
        for level in ip3.LEVELS[:2]:
            data = np.loadtxt(tmp_path / ip3.file_name(level))[:ip3.POINTS // 3]
            extra = ip3.POINTS // 3 - len(data)
            later = data[-1, 0] + ip3.STEP * np.arange(1, extra + 1)
            np.savetxt(tmp_path / ip3.file_name(level), np.vstack([data, np.column_stack([later, np.zeros(extra)])]))
        if rows == 20000:
            levels, points = ip3.measure(tmp_path)
            print(f"three levels of {rows - 1} and {rows} rows: {points} time points pass")
            assert points == ip3.POINTS
        else:
            with pytest.raises(ip3.IP3Error, match="60001 time points"):
                ip3.measure(tmp_path)


def run_post(folder):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "ip3.py")], capture_output=True, text=True,
                          env=environment, timeout=120)


# A memoryless polynomial in place of the LNA, on the bench's own control block. The powers are written as
# products because ngspice takes x^y of a negative x as |x|^y.
POLYNOMIAL = """* polynomial stand-in for the LNA
RIN in 0 50
BPOLY drive 0 V = 20 * v(in) - 80 * v(in) * v(in) * v(in) + {a5} * v(in) * v(in) * v(in) * v(in) * v(in)
ROUT drive out 50
RIREF iref 0 10k
.param vdd=1.2
"""


def bench_deck():
    deck = ROOT / "build" / "netlists" / "ip3.spice"
    if not deck.is_file():
        pytest.fail(f"the test needs {deck}; build it with make")
    return deck


def run_copy(folder, network):
    need("ngspice")
    copy = folder / "ip3_copy.spice"
    copy.write_text(ip3_floor.linear_copy(bench_deck().read_text(), network))
    result = subprocess.run(["ngspice", "-b", copy.name], cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        ngspice_failed(copy, result)
    print("\n".join(line for line in result.stdout.splitlines() if line.startswith("ip3 ")))
    return run_post(folder)


@pytest.mark.parametrize("a5, files, level", [(0.0, 2, -45), (-1.2e6, 3, -50)])
def test_deck_runs_a_lower_level_only_where_the_slope_needs_it(tmp_path, a5, files, level):
    # The stand-in gives y = 10 x - 40 x^3 + a5 / 2 x^5 at the load, as the post script's own cases
    result = run_copy(tmp_path, POLYNOMIAL.format(a5=a5))
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert len(list(tmp_path.glob("ip3_[0-9]*.txt"))) == files
    assert f"iip3_level_dbm = {level}" in result.stdout
    if a5 == 0:
        value = float(result.stdout.split("iip3_dbm = ")[1].split()[0])
        assert value == pytest.approx(hand_iip3(10.0, -40.0), rel=0, abs=0.05)


def test_deck_stops_at_the_cap_and_the_post_script_fails(tmp_path):
    # Slopes that miss at both upper pairs need -55 dBm, which would pass the 60000 time points
    result = run_copy(tmp_path, POLYNOMIAL.format(a5=-4e6))
    print(result.stderr.strip())
    assert not (tmp_path / "ip3_55.txt").exists()
    assert result.returncode != 0 and "missing" in result.stderr and "of 60000" in result.stderr


# The block's IM3 at -45 dBm a tone, the bench's lowest level at tt, from the run given in the LNA document
# (Two-tone bench for IIP3)
BLOCK_IM3_DBM = -126.8


def test_linear_copy_reads_its_floor_far_under_the_block(tmp_path):
    need("ngspice")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ip3_floor.py"), "--deck", str(bench_deck()),
                             "--folder", str(tmp_path)], capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    floor = float(result.stdout.split("floor_im3_dbm = ")[1].split()[0])
    assert floor < BLOCK_IM3_DBM - 40


def test_linear_copy_needs_the_lna_and_a_transient():
    with pytest.raises(ip3.IP3Error, match="XDUT"):
        ip3_floor.linear_copy("* deck\nV1 a 0 1\n.control\ntran 1p 1n\n.endc\n.end\n")
    with pytest.raises(ip3.IP3Error, match="transient"):
        ip3_floor.linear_copy("* deck\nXDUT a b c d e lna\n.end\n")


# P1dB

import p1db  # noqa: E402


def staircase_file(folder, a1, a3):
    """The output of y = a1 x + a3 x^3 over the bench's staircase, x the voltage of each level across 50 ohm."""
    time = np.arange(0, len(p1db.LEVELS) * p1db.STEP + STEP / 2, STEP)
    index = np.minimum((time / p1db.STEP).astype(int), len(p1db.LEVELS) - 1)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (np.array(p1db.LEVELS, dtype=float)[index] / 10))
    x = amplitude * np.sin(2 * math.pi * p1db.FREQ * time)
    np.savetxt(folder / "p1db.txt", np.column_stack([time, a1 * x + a3 * x ** 3]))


def test_p1db_of_a_cubic_by_hand(tmp_path):
    # The gain falls 1 dB where 3/4 a3 A^2 / a1 = 10^(-1/20) - 1, that is A^2 = 0.1453 a1 / |a3|
    a1, a3 = 10.0, -8000.0
    staircase_file(tmp_path, a1, a3)
    value, compressed = p1db.p1db(list(p1db.LEVELS), p1db.output_dbm(*p1db.read(tmp_path / "p1db.txt")))
    square = (1 - 10 ** (-1 / 20)) / 0.75 * a1 / abs(a3)
    hand = 10 * math.log10(square / (2 * 50) / 1e-3)
    print(f"cubic: P1dB {value:.3f} dBm, by hand {hand:.3f} dBm")
    assert compressed
    assert value == pytest.approx(hand, rel=0, abs=0.3)


def test_no_compression_gives_the_last_level():
    levels = list(p1db.LEVELS)
    value, compressed = p1db.p1db(levels, [level + 20 for level in levels])
    assert not compressed and value == levels[-1]


def test_compression_just_past_one_db():
    # The gain falls 0.99 dB at one level and 1.01 dB at the next: the point lies between them
    levels = [-40, -38, -36]
    value, compressed = p1db.p1db(levels, [-20.0, -18.99, -17.01])
    assert compressed and -38 < value < -36
    value, compressed = p1db.p1db(levels, [-20.0, -18.99, -16.99 + 0.98])
    assert not compressed


def test_p1db_inputs_must_be_whole(tmp_path):
    with pytest.raises(p1db.P1dBError, match="wrote no"):
        p1db.read(tmp_path / "p1db.txt")
    (tmp_path / "p1db.txt").write_text("0 1\nx y\n")
    with pytest.raises(p1db.P1dBError, match="does not parse"):
        p1db.read(tmp_path / "p1db.txt")
    (tmp_path / "p1db.txt").write_text("0 1\n1e-9 2\n")
    with pytest.raises(p1db.P1dBError, match="does not cover"):
        p1db.read(tmp_path / "p1db.txt")
    with pytest.raises(p1db.P1dBError, match="pair up"):
        p1db.p1db([-40, -38], [-20.0])


# Stability probe

import stab_probe  # noqa: E402

CELLS = """.subckt lp LA LB VSS
XL1 LA LB VSS inductor2 w=1e-05 cox=6e-14 tie=1 plate=7e-13 rsub=2000 shunt=0
.ends lp
.subckt ld LA LB VSS
XL1 LA LB VSS inductor2 w=1.6e-05 cox=5e-13 tie=1 plate=6e-12 rsub=702 shunt=0
.ends ld
.subckt lna RFIN RFOUT VDD VSS IREF
XCCV vcas VDD cap_cmim w=30u l=30u m=1
XLD VDD dout VSS ld la=1e-10
CXLD_pl VDD XLD_pl 6e-12
RXLD_sub XLD_pl VSS 459 scale={1-0.58+0.58*2}
CXLD_sub XLD_pl VSS 7.7e-14
XLPI RFIN XLPI_LB VSS lp
RXLPI_sub XLPI_pl VSS 1384 scale={1-0.59+0.59*2}
XLPO RFOUT XLPO_LB VSS lp la=2e-11
RXLPO_sub XLPO_pl VSS 1381
.ends lna
"""


def test_probe_adds_the_supply_mim_to_the_lna_only():
    changed = stab_probe.supply_mim(CELLS, 30)
    print(changed)
    lna = stab_probe.block(changed, "lna")
    assert "XCCD VDD probe_cd cap_cmim w=60u l=60u m=1\nRCD probe_cd VSS 30\n.ends" in lna
    assert stab_probe.block(changed, "ld") == stab_probe.block(CELLS, "ld")


def test_probe_unties_one_cell():
    schematic = CELLS.replace(" shunt=0", " shunt=1")
    changed = stab_probe.untied(schematic)
    assert " tie=0 " in stab_probe.block(changed, "lp") and " tie=1 " in stab_probe.block(changed, "ld")
    with pytest.raises(stab_probe.ProbeError, match="not tied to LA"):
        stab_probe.untied(changed)
    with pytest.raises(stab_probe.ProbeError, match="would change nothing"):
        stab_probe.untied(CELLS)


def test_probe_scales_the_block_level_substrate_of_every_placement():
    changed = stab_probe.substrate(CELLS, 0.7)
    print(stab_probe.block(changed, "lna"))
    lna = stab_probe.block(changed, "lna")
    assert "\nRXLD_sub XLD_pl VSS 321.3 scale={1-0.58+0.58*2}\n" in lna
    assert "\nRXLPI_sub XLPI_pl VSS 968.8 scale={1-0.59+0.59*2}\n" in lna
    assert "\nRXLPO_sub XLPO_pl VSS 966.7\n" in lna
    assert "\nCXLD_sub XLD_pl VSS 7.7e-14\n" in lna and "\nCXLD_pl VDD XLD_pl 6e-12\n" in lna
    # The cells' own figures inside their subcircuits stay
    assert stab_probe.block(changed, "ld") == stab_probe.block(CELLS, "ld")
    assert stab_probe.block(changed, "lp") == stab_probe.block(CELLS, "lp")
    alone = stab_probe.block(stab_probe.substrate(CELLS, 1.4, names=("ld",)), "lna")
    assert " 642.6 " in alone and " 1384 " in alone and " 1381\n" in alone


def test_probe_refuses_missing_cells_branches_and_folders(tmp_path):
    with pytest.raises(stab_probe.ProbeError, match="no subcircuit lna"):
        stab_probe.substrate(CELLS.replace(".subckt lna ", ".subckt lnx "), 0.5)
    with pytest.raises(stab_probe.ProbeError, match="places no ld"):
        stab_probe.substrate(CELLS.replace("XLD VDD dout VSS ld ", "XLD VDD dout VSS lx "), 0.5)
    with pytest.raises(stab_probe.ProbeError, match="0 plate branches RXLPO_sub"):
        stab_probe.substrate(CELLS.replace("RXLPO_sub", "RXLPO_other"), 0.5)
    with pytest.raises(stab_probe.ProbeError, match="2 plate branches RXLD_sub"):
        stab_probe.substrate(CELLS.replace("RXLD_sub XLD_pl VSS 459", "RXLD_sub XLD_pl VSS 459\nRXLD_sub a VSS 1"), 0.5)
    with pytest.raises(stab_probe.ProbeError, match="not a number"):
        stab_probe.substrate(CELLS.replace("VSS 459 ", "VSS 459x "), 0.5)
    with pytest.raises(SystemExit, match="holds no run folder"):
        stab_probe.main([str(tmp_path)])
    with pytest.raises(SystemExit, match="no probe holds 'csub'"):
        stab_probe.main([str(tmp_path), "--only", "rsub", "--only", "csub"])


# Source loop probe

import source_loop  # noqa: E402

SOURCE_CELLS = """.subckt ls LA LB VSS
XL1 LA LB VSS inductor2 w=2.4e-05 ls=7.76477e-10 rs=0.747811 shunt=1
.ends ls
.subckt lg LA LB VSS
XL1 LA LB VSS inductor2 w=1.2e-05 ls=7.32e-09 rs=4.81 shunt=1
.ends lg
"""


def test_source_loop_raises_ls_alone():
    changed = source_loop.raised(SOURCE_CELLS, 1e-10)
    print(stab_probe.block(changed, "ls"))
    assert " ls=8.76477e-10 " in stab_probe.block(changed, "ls")
    assert stab_probe.block(changed, "lg") == stab_probe.block(SOURCE_CELLS, "lg")
    assert " ls=7.77477e-10 " in stab_probe.block(source_loop.raised(SOURCE_CELLS, 1e-12), "ls")


def test_source_loop_refuses_bad_cells_and_runs(tmp_path):
    with pytest.raises(stab_probe.ProbeError, match="no subcircuit ls"):
        source_loop.raised(SOURCE_CELLS.replace(".subckt ls ", ".subckt lx "), 1e-10)
    with pytest.raises(stab_probe.ProbeError, match="2 values of ls"):
        source_loop.raised(SOURCE_CELLS.replace(" rs=0.747811", " ls=1e-9"), 1e-10)
    with pytest.raises(stab_probe.ProbeError, match="must be positive"):
        source_loop.raised(SOURCE_CELLS, 0)
    with pytest.raises(stab_probe.ProbeError, match="sets no temperature"):
        source_loop.temperature("* deck\n.param vdd=1.2\n")
    assert source_loop.temperature("* deck\n.temp -40\n") == "-40"
    with pytest.raises(stab_probe.ProbeError, match="does not parse"):
        source_loop.figures("s21_db = 15.2\nnf_db = nan(x)\n")
    with pytest.raises(stab_probe.ProbeError, match="not finite"):
        source_loop.figures("s21_db = 15.2\nnf_db = nan\n")
    assert source_loop.figures("s21_db = 15.2\nmu_min = 1.06\n") == {"s21_db": 15.2, "mu_min": 1.06}
    (tmp_path / "sp" / "tt").mkdir(parents=True)
    (tmp_path / "sp" / "tt" / "run.sp").write_text("* run\n")
    with pytest.raises(stab_probe.ProbeError, match="no run folder for ss_hot"):
        source_loop.folders(tmp_path, ["ss_hot", "tt"])
    with pytest.raises(SystemExit, match="no run folder"):
        source_loop.main([str(tmp_path / "missing")])

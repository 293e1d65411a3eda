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

STEP = 1e-12


def two_tone_files(folder, a1, a3, a5=0.0, noise=0.0):
    """Output files of a memoryless amplifier y = a1 x + a3 x^3 + a5 x^5 driven by the bench's two tones.

    x is the voltage that each tone's available power gives across a matched 50 ohm input.
    """
    time = np.arange(0, 60e-9 + STEP / 2, STEP)
    rng = np.random.default_rng(1)
    for level in ip3.LEVELS:
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        x = amplitude * (np.cos(2 * math.pi * ip3.TONES[0] * time) + np.cos(2 * math.pi * ip3.TONES[1] * time))
        y = a1 * x + a3 * x ** 3 + a5 * x ** 5 + noise * rng.standard_normal(time.size)
        np.savetxt(folder / f"ip3_{int(-level)}.txt", np.column_stack([time, y]))


def measured(folder):
    levels = {level: ip3.products(*ip3.read(folder / f"ip3_{int(-level)}.txt")) for level in ip3.LEVELS}
    return ip3.iip3(levels)


def hand_iip3(a1, a3):
    # The input amplitude where the IM3 line, 3/4 a3 A^3, meets the fundamental, a1 A
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


def test_iip3_of_a_cubic_by_hand(tmp_path):
    # A gain of 10 (20 dB) and a third-order coefficient that puts IIP3 near +5 dBm
    a1, a3 = 10.0, -40.0
    two_tone_files(tmp_path, a1, a3)
    value, slope, level, bound = measured(tmp_path)
    print(f"cubic: IIP3 {value:.3f} dBm at {level:g} dBm a tone, slope {slope:.3f}; by hand {hand_iip3(a1, a3):.3f} dBm")
    assert not bound and level == -45
    assert slope == pytest.approx(3, rel=0, abs=0.01)
    assert value == pytest.approx(hand_iip3(a1, a3), rel=0, abs=0.05)


def test_steep_slope_steps_down(tmp_path):
    # A strong fifth-order term bends the IM3 slope at the top pair, so the next pair down is taken
    a1, a3, a5 = 10.0, -40.0, -6e5
    two_tone_files(tmp_path, a1, a3, a5)
    value, slope, level, bound = measured(tmp_path)
    print(f"with a fifth-order term: IIP3 {value:.3f} dBm at {level:g} dBm, slope {slope:.3f}")
    assert level < -45 and abs(slope - 3) <= 0.3 and not bound


def test_product_under_the_floor_gives_a_bound(tmp_path):
    # No third-order term and some noise: IM3 stays in the floor, and the floor's bound is reported
    two_tone_files(tmp_path, 10.0, 0.0, noise=1e-6)
    value, slope, level, bound = measured(tmp_path)
    print(f"no IM3: bound {value:.2f} dBm at {level:g} dBm")
    assert bound and slope is None and level == -45
    assert value > 0


def test_no_usable_pair_fails():
    # Slopes of 2 at every pair, as a second-order product would give
    levels = {level: (level + 20, 2 * level, -200.0) for level in ip3.LEVELS}
    with pytest.raises(ip3.IP3Error, match="slope of 3"):
        ip3.iip3(levels)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(ip3.IP3Error, match="wrote no"):
        ip3.read(tmp_path / "ip3_40.txt")
    (tmp_path / "ip3_40.txt").write_text("0 1\nnot numbers\n")
    with pytest.raises(ip3.IP3Error, match="does not parse"):
        ip3.read(tmp_path / "ip3_40.txt")
    (tmp_path / "ip3_45.txt").write_text("0 1\n1e-9 2\n")
    with pytest.raises(ip3.IP3Error, match="samples"):
        ip3.read(tmp_path / "ip3_45.txt")
    with pytest.raises(ip3.IP3Error, match="missing"):
        ip3.iip3({-40.0: (0.0, -80.0, -150.0)})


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
    changed = stab_probe.untied(CELLS)
    assert " tie=0 " in stab_probe.block(changed, "lp") and " tie=1 " in stab_probe.block(changed, "ld")
    with pytest.raises(stab_probe.ProbeError, match="not tied to LA"):
        stab_probe.untied(changed)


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

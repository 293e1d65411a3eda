# The retune script on copies of the extracted LNA

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import retune  # noqa: E402
from stab_probe import block  # noqa: E402

SCHEMATIC = """C {sg13g2_pr/cap_cmim.sym} -200 -300 0 0 {name=CIN model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CEX model=cap_cmim w=11.75u l=11.75u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 -400 0 0 {name=CP model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=CS model=cap_cmim w=15.2u l=15.2u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 150 0 0 {name=CV model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
"""

CELLS = """.subckt lg LA LB VSS la=0 ra2=0 ra1=0 lb=0 rb2=0 rb1=0
XL1 LA LB VSS inductor2 w=1.2e-05 nr_r=2 ls=7.32321e-09 rs=4.80982 rs1=0.179915 rsv=0.0611111 rsp=4.18066 la={la}
Clg_ox1 LA lg_ox1 2.2e-13
.ends lg
.subckt ld LA LB VSS la=0 ra2=0 ra1=0 lb=0 rb2=0 rb1=0
XL1 LA LB VSS inductor2 w=1.6e-05 nr_r=2 ls=6.37908e-09 rs=3.6 rs1=0.17092 rsv=0.034375 rsp=3.06905 rsub=560.75
.ends ld
.subckt lna RFIN RFOUT VDD VSS IREF
X8 XLPI_LB XLG_LA cap_cmim l=50u w=50u
X25 XLG_LB XLS_LA cap_cmim l=11.75u w=11.75u
X26 XLD_LB XLPO_LB cap_cmim l=15.2u w=15.2u
X63 a_77200_n45954# VDD cap_cmim l=30u w=30u
X82 XLD_LB VDD cap_cmim l=2.5u w=2.5u
XLG XLG_LA XLG_LB VSS lg la=1.29307e-10
.ends lna
"""

SIZES = retune.schematic_sizes(SCHEMATIC)
POINT = {"cex": 11.75, "cs": 15.2, "cp": 2.5, "lg": 1.0, "ld": 1.0}


def test_schematic_gives_each_mim_its_size():
    assert SIZES == {"cex": (11.75, 11.75), "cs": (15.2, 15.2), "cp": (2.5, 2.5)}


def test_schematic_refuses_a_missing_or_repeated_name():
    with pytest.raises(retune.RetuneError, match="0 instances named CP"):
        retune.schematic_sizes(SCHEMATIC.replace("name=CP ", "name=CQ "))
    with pytest.raises(retune.RetuneError, match="2 instances named CEX"):
        retune.schematic_sizes(SCHEMATIC.replace("name=CIN ", "name=CEX "))


def test_each_mim_is_found_by_its_size_and_resized():
    changed = retune.resized(CELLS, {"cex": 9.5, "cs": 2.5, "cp": 15.2}, SIZES)
    lna = block(changed, "lna").splitlines()
    print("\n".join(lna))
    assert "X25 XLG_LB XLS_LA cap_cmim l=9.5u w=9.5u" in lna
    assert "X26 XLD_LB XLPO_LB cap_cmim l=2.5u w=2.5u" in lna
    assert "X82 XLD_LB VDD cap_cmim l=15.2u w=15.2u" in lna
    assert "X8 XLPI_LB XLG_LA cap_cmim l=50u w=50u" in lna and "X63 a_77200_n45954# VDD cap_cmim l=30u w=30u" in lna
    assert changed.replace(block(changed, "lna"), "") == CELLS.replace(block(CELLS, "lna"), "")


def test_an_ambiguous_or_missing_size_is_refused():
    twice = CELLS.replace("X63 a_77200_n45954# VDD cap_cmim l=30u w=30u",
                          "X63 a_77200_n45954# VDD cap_cmim l=2.5u w=2.5u")
    with pytest.raises(retune.RetuneError, match="2 cap_cmim of 2.5 by 2.5 um for CP"):
        retune.resized(twice, {"cp": 3.0}, SIZES)
    with pytest.raises(retune.RetuneError, match="0 cap_cmim of 11.75 by 11.75 um for CEX"):
        retune.resized(CELLS.replace("l=11.75u w=11.75u", "l=11.7u w=11.75u"), {"cex": 9.0}, SIZES)
    with pytest.raises(retune.RetuneError, match="positive"):
        retune.resized(CELLS, {"cs": 0.0}, SIZES)


def test_a_factor_scales_ls_and_rs_of_one_spiral_and_nothing_else():
    changed = retune.scaled(CELLS, "ld", 0.8)
    line = [text for text in block(changed, "ld").splitlines() if "inductor2" in text][0]
    print(line)
    assert line == ("XL1 LA LB VSS inductor2 w=1.6e-05 nr_r=2 ls=5.10326e-09 rs=2.88 rs1=0.17092 rsv=0.034375 "
                    "rsp=3.06905 rsub=560.75")
    assert changed.replace(block(changed, "ld"), "") == CELLS.replace(block(CELLS, "ld"), "")
    assert retune.scaled(CELLS, "lg", 1.0) == CELLS


def test_a_spiral_without_one_ls_and_rs_is_refused():
    with pytest.raises(retune.RetuneError, match="no single rs"):
        retune.scaled(CELLS.replace(" rs=3.6 ", " "), "ld", 0.9)
    with pytest.raises(retune.RetuneError, match="2 inductor2 lines"):
        retune.scaled(CELLS.replace(".ends ld", "XL2 LA LB VSS inductor2 ls=1e-9 rs=1\n.ends ld"), "ld", 0.9)
    with pytest.raises(retune.RetuneError, match="positive"):
        retune.scaled(CELLS, "lg", -1.0)
    with pytest.raises(retune.ProbeError, match="no subcircuit lp"):
        retune.scaled(CELLS, "lp", 0.9)


def test_a_whole_point_changes_every_variable():
    changed = retune.changed(CELLS, dict(POINT, cex=9.0, lg=1.1), SIZES)
    assert "cap_cmim l=9u w=9u" in changed and "ls=8.05553e-09 rs=5.2908 " in changed
    assert retune.changed(CELLS, POINT, SIZES) == CELLS


def test_figures_must_be_present_numbers_and_finite():
    text = "s11_db = -10.1193\ns21_db = 9.02516\ns12_db = -31.1226\n"
    assert retune.figures(text, ("s11_db", "s21_db"), "run") == {"s11_db": -10.1193, "s21_db": 9.02516}
    with pytest.raises(retune.RetuneError, match="mu_min 0 times"):
        retune.figures(text, ("mu_min",), "run")
    with pytest.raises(retune.RetuneError, match="s21_db 2 times"):
        retune.figures(text + "s21_db = 9.1\n", ("s21_db",), "run")
    with pytest.raises(retune.RetuneError, match="not a number"):
        retune.figures(text.replace("9.02516", "9.025.16"), ("s21_db",), "run")
    for value in ("nan", "inf", "-inf"):
        with pytest.raises(retune.RetuneError, match="not finite"):
            retune.figures(text.replace("9.02516", value), ("s21_db",), "run")


def test_noise_figure_follows_the_post_script(tmp_path):
    (tmp_path / "run.sp").write_text("* run\n.temp 85\n")
    (tmp_path / "sp_nf.txt").write_text(" 2.4e9 2.0\n 2.44e9 2.17\n 2.48e9 2.1\n")
    assert retune.noise_figure(tmp_path) == pytest.approx(retune.nf290.refer_to_290(2.17, 85.0))
    (tmp_path / "sp_nf.txt").write_text(" 2.4e9 nan\n")
    with pytest.raises(retune.RetuneError, match="not a number"):
        retune.noise_figure(tmp_path)
    (tmp_path / "sp_nf.txt").unlink()
    with pytest.raises(retune.RetuneError, match="wrote no"):
        retune.noise_figure(tmp_path)
    (tmp_path / "run.sp").write_text("* run\n")
    with pytest.raises(retune.RetuneError, match="no single temperature"):
        retune.noise_figure(tmp_path)


def test_worst_picks_in_both_orders():
    assert retune.worst({"ss_hot": 9.03, "tt": 10.57}, min) == ("ss_hot", 9.03)
    assert retune.worst({"tt": 10.57, "ss_hot": 9.03}, min) == ("ss_hot", 9.03)
    assert retune.worst({"ss_hot": -10.12, "tt": -10.8}, max) == ("ss_hot", -10.12)
    assert retune.worst({"tt": -10.8, "ss_hot": -10.12}, max) == ("ss_hot", -10.12)
    with pytest.raises(retune.RetuneError, match="no corner"):
        retune.worst({}, min)


def test_summary_takes_each_figure_the_right_way():
    found = {"s21_db": {"tt": 10.6, "ss_hot": 9.0}, "s11_db": {"tt": -10.9, "ss_hot": -10.1},
             "nf_db": {"tt": 1.6, "ss_hot": 2.2}, "mu_min": {"tt": 1.06, "ss_hot": 1.07}}
    result = retune.summary(found)
    assert result["gain"] == ("ss_hot", 9.0) and result["s11"] == ("ss_hot", -10.1)
    assert result["nf"] == ("ss_hot", 2.2) and result["mu"] == ("tt", 1.06)


def result(s11=-12.0, mu=1.07, nf=2.0, gain=12.0):
    return {"gain": ("ss_hot", gain), "s11": ("ss_hot", s11), "nf": ("ss_hot", nf), "mu": ("ff_cold_high", mu)}


@pytest.mark.parametrize("figures, missed", [
    ({"s11": -10.301}, []), ({"s11": -10.299}, ["S11"]),
    ({"mu": 1.0651}, []), ({"mu": 1.0649}, ["mu"]),
    ({"nf": 2.999}, []), ({"nf": 3.001}, ["NF"]),
])
def test_each_constraint_just_inside_and_just_past(figures, missed):
    assert retune.misses(result(**figures)) == missed
    assert (retune.shortfall(result(**figures)) > 0) == bool(missed)


def test_a_point_that_meets_the_constraints_beats_more_gain_that_misses():
    meets, misses = result(gain=12.0), result(gain=14.0, mu=1.06)
    assert retune.better(meets, misses) and not retune.better(misses, meets)
    assert retune.better(result(gain=12.1), meets) and not retune.better(meets, result(gain=12.1))
    assert retune.better(result(mu=1.06), result(mu=1.05)) and not retune.better(result(mu=1.05), result(mu=1.06))


class Fake:
    """A stand-in for the runs, with gain peaking at cex 10 and mu falling under its limit below cex 11."""

    def __init__(self):
        self.points = []

    def evaluate(self, point):
        self.points.append(point)
        self.results = getattr(self, "results", []) + [
            result(gain=12.0 - (point["cex"] - 10.0) ** 2, mu=1.07 if point["cex"] >= 11.0 else 1.06)]
        return self.results[-1]


def test_search_runs_exactly_its_count_and_keeps_the_best_that_meets():
    runs = Fake()
    best_point, best, count = retune.search(runs, POINT, 30, retune.STEPS)
    assert count == 30 and len(runs.points) == 30
    meeting = [found["gain"][1] for found in runs.results if not retune.misses(found)]
    assert not retune.misses(best) and best["gain"][1] == max(meeting)
    assert 11.0 <= best_point["cex"] < 11.75 and best["gain"][1] > runs.results[0]["gain"][1]


def test_missing_folders_and_unlike_corners_fail(tmp_path):
    with pytest.raises(retune.RetuneError, match="is not a folder"):
        retune.corners(tmp_path / "sp")
    for bench, corner in (("sp", "tt"), ("sp", "ss_hot"), ("stab", "tt"), ("sp", "tt_sample_1"), ("sp", "tt.probe")):
        (tmp_path / bench / corner).mkdir(parents=True)
        (tmp_path / bench / corner / "run.sp").write_text("* run\n")
        (tmp_path / bench / corner / "cells.spice").write_text(CELLS)
    assert sorted(retune.corners(tmp_path / "sp")) == ["ss_hot", "tt"]
    with pytest.raises(retune.RetuneError, match="are not the stab corners"):
        retune.Runs(tmp_path / "sp", tmp_path / "stab", tmp_path / "work", 1, SIZES)
    with pytest.raises(SystemExit, match="holds no corner run folder"):
        retune.main([str(tmp_path / "stab" / "tt"), str(tmp_path / "stab"),
                     "--schematic", str(ROOT / "cells" / "lna" / "lna.sch")])


@pytest.mark.parametrize("deck, message", [
    ("* broken deck\n.include cells.spice\nXDUT a b nosuch\n.end\n", "ngspice failed"),
    ("* quiet deck\nR1 a 0 1\nI1 0 a 1\n.control\nop\necho s21_db = 1.5\n.endc\n.end\n", "printed s11_db 0 times"),
])
def test_a_failed_or_silent_run_fails(tmp_path, deck, message):
    source = tmp_path / "source"
    source.mkdir()
    (source / "run.sp").write_text(deck)
    (source / "cells.spice").write_text("* nothing\n")
    with pytest.raises(retune.RetuneError, match=message):
        retune.simulate("sp", source, tmp_path / "copy", "* nothing\n")


def test_search_stops_once_every_step_is_under_its_grid(capsys):
    flat = Fake()
    flat.evaluate = lambda point: flat.points.append(point) or result()
    best_point, best, count = retune.search(flat, POINT, 1000, retune.STEPS)
    assert count == len(flat.points) < 1000 and best_point == POINT
    assert "stops early" in capsys.readouterr().out
    assert retune.search(Fake(), POINT, 1, retune.STEPS)[2] == 1


def test_a_looser_mu_limit_moves_only_the_mu_constraint():
    assert retune.misses(result(mu=1.0501), least_mu=1.05) == []
    assert retune.misses(result(mu=1.0499), least_mu=1.05) == ["mu"]
    assert retune.better(result(mu=1.051, gain=13.0), result(mu=1.064, gain=12.0), least_mu=1.05)
    assert not retune.better(result(mu=1.051, gain=13.0), result(mu=1.064, gain=12.0))

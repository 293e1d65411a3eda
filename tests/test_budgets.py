# Budgets of the LNA's RF routes

import pytest

from conftest import ROOT
from emmcoil import budgets

TABLE = """# routes
instance,port,route,inductance_nh,wiring_ff
XLG,LB,gate route,0.1,39
XLD,LB,drain route,0.1,50
"""
ELEMENTS = ["C0 VDD XLD_LB 10.5f", "C1 XLG_LB a_1# 1.5f", "C2 a_2# XLG_LB 0.5f", "X8 XLG_LB a_3# cap_cmim l=50u w=50u",
            "Cld_ox1 XLD_LB ld_ox1 2.2e-13", "C3 XLD_LB VSS 0.02p"]


def table(tmp_path, text=TABLE):
    path = tmp_path / "budgets.csv"
    path.write_text(text)
    return path


def test_the_lna_table_reads(tmp_path):
    found = budgets.load(ROOT / "cells" / "lna" / budgets.FILE)
    print(found)
    assert [(item.instance, item.port) for item in found] == [("XLG", "LB"), ("XLD", "LB")]
    assert found[0].inductance == pytest.approx(0.1e-9) and found[0].wiring == pytest.approx(39e-15)
    assert found[1].wiring == pytest.approx(50e-15)


@pytest.mark.parametrize("text, message", [
    (TABLE.replace("inductance_nh", "inductance"), "must have the columns"),
    (TABLE.replace("XLD,LB,drain route,0.1,50", "XLD,LB,drain route,0.1"), "does not have exactly the 5 columns"),
    (TABLE.replace("XLD,LB,", "XLD,LC,"), "port must be one of"),
    (TABLE.replace(",0.1,50", ",-0.1,50"), "must be above zero"),
    (TABLE.replace(",0.1,50", ",0.1,fifty"), "must be a number"),
    ("instance,port,route,inductance_nh,wiring_ff\n", "holds no budget"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    with pytest.raises(budgets.BudgetError, match=message):
        budgets.load(table(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(budgets.BudgetError, match="does not exist"):
        budgets.load(tmp_path / "none.csv")


def test_wiring_sums_magic_capacitors_on_either_side():
    # 1.5 fF and 0.5 fF by hand on XLG_LB; 10.5 fF and 20 fF on XLD_LB, the spiral's own branch left out
    assert budgets.wiring(ELEMENTS, "XLG_LB") == pytest.approx(2.0e-15)
    assert budgets.wiring(ELEMENTS, "XLD_LB") == pytest.approx(30.5e-15)
    assert budgets.wiring(ELEMENTS, "nowhere") == 0.0
    with pytest.raises(budgets.BudgetError, match="not a capacitance"):
        budgets.wiring(["C4 XLG_LB VSS 1.2ff"], "XLG_LB")


@pytest.mark.parametrize("inductance, capacitance, words", [
    (0.0999e-9, 38.9e-15, ("within", "within")),
    (0.1001e-9, 38.9e-15, ("over", "within")),
    (0.0999e-9, 39.1e-15, ("within", "over")),
    (0.1001e-9, 39.1e-15, ("over", "over")),
])
def test_report_just_inside_and_past_each_budget(tmp_path, inductance, capacitance, words):
    budget = budgets.load(table(tmp_path))[0]
    line = budgets.report(budget, "XLG_LB", inductance, capacitance)
    print(line)
    assert line.startswith("budget gate route (XLG LB, net XLG_LB): ")
    assert f"against 0.1 nH, {words[0]};" in line and line.endswith(f"against 39 fF, {words[1]}")


def test_a_budget_on_an_instance_not_placed_fails(tmp_path):
    from emmcoil import extract
    with pytest.raises(extract.ExtractError, match="names XLG, which the block does not place"):
        extract.budget_lines(tmp_path, table(tmp_path), [], [], ELEMENTS)
    with pytest.raises(extract.ExtractError, match="must have the columns"):
        extract.budget_lines(tmp_path, table(tmp_path, "x,y\n1,2\n"), [], [], ELEMENTS)

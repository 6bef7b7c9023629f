import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import design_point  # noqa: E402
from model.design_point import DesignError  # noqa: E402

I_B = 192.0          # uA at code 15
FINGER = I_B / 5     # a tap finger at the unit's density


def hibquad_groups(scale=1.0):
    """hibquad's blocks as the architecture counts them: 22 I_B and 96 uA of bias."""
    unit = I_B * scale
    sense = 1.2 * unit
    outputs = 2 * (5 + 7) * FINGER * scale
    groups = {"bias": 96.0, "replica": 2 * unit, "array1": 4 * unit, "array2": 4 * unit,
              "cmff1": sense + outputs, "cmff2": sense + outputs, "sense1": sense, "sense2": sense}
    groups["total"] = sum(groups[name] for name in ("bias", "replica", "array1", "array2", "cmff1", "cmff2"))
    return groups


# POWER COUNT

def test_hibquad3_counts_38_unit_currents_today():
    power, current = design_point.power_count(hibquad_groups(), 96.0, g=1.8, o=2.0, sense=3, replica=2, vdd=1.2)
    assert sum(current.values()) == pytest.approx(38 * I_B + 96, rel=1e-9)
    assert current["taps"] == pytest.approx(20.4 * I_B, rel=1e-9)
    assert power == pytest.approx((38 * I_B + 96) * 1.2e-3, rel=1e-9)


def test_cuts_of_sense_and_replica_and_the_scale():
    _, current = design_point.power_count(hibquad_groups(), 96.0, g=1.8, o=2.0, sense=1, replica=1)
    assert current["sense"] == pytest.approx(1.2 * I_B, rel=1e-9)
    assert current["replica"] == pytest.approx(I_B, rel=1e-9)
    _, scaled = design_point.power_count(hibquad_groups(0.5), 96.0, g=1.8, o=2.0, sense=1, replica=1)
    assert sum(scaled.values()) - 96 == pytest.approx((sum(current.values()) - 96) / 2, rel=1e-9)
    _, wide = design_point.power_count(hibquad_groups(), 96.0, g=2.0, o=2.2, sense=3, replica=2)
    assert wide["taps"] - current["taps"] == pytest.approx(2 * 2 * FINGER, rel=1e-9)


def test_power_groups_must_close_and_be_printed(tmp_path):
    lines = []
    for scale in design_point.SCALES:
        for name, value in hibquad_groups(scale).items():
            lines.append(f"{name}_ua_s{round(scale * 100)} = {value}")
    log = tmp_path / "power.log"
    log.write_text("\n".join(lines) + "\n")
    assert design_point.power_groups(log)[1.0]["array1"] == pytest.approx(4 * I_B)
    log.write_text("\n".join(line for line in lines if not line.startswith("sense2_ua_s80")) + "\n")
    with pytest.raises(DesignError):
        design_point.power_groups(log)
    log.write_text("\n".join(line.replace("total_ua_s70 = ", "total_ua_s70 = 1") for line in lines) + "\n")
    with pytest.raises(DesignError):
        design_point.power_groups(log)
    with pytest.raises(DesignError):
        design_point.power_groups(tmp_path / "none.log")


# PICKING THE POINT

def row(**changes):
    values = {"power_mw": 6.8, "dr15_ff_hot_db": 51.0, "fc15_ss_hot_mhz": 30.0, "fc_ratio": 3.5,
              "overshoot_pct": 7.0, "gain_min_db": 5.5, "gain_max_db": 6.2, "reject_tt_db": 36.0}
    values.update(changes)
    return values


def test_the_highest_dr_that_meets_every_budget_wins_in_either_order():
    low, high, over = row(dr15_ff_hot_db=50.8), row(dr15_ff_hot_db=51.4), row(dr15_ff_hot_db=53.0, power_mw=7.2)
    assert design_point.best([low, high, over]) is high
    assert design_point.best([over, high, low]) is high
    cheaper = row(dr15_ff_hot_db=51.4, power_mw=6.5)
    assert design_point.best([high, cheaper]) is cheaper
    assert design_point.best([cheaper, high]) is cheaper


def test_with_no_point_meeting_all_the_fewest_and_smallest_misses_win():
    one = row(power_mw=7.3)
    two = row(power_mw=7.1, reject_tt_db=34.0)
    far = row(power_mw=9.0)
    assert design_point.misses(one) == ["power"]
    assert design_point.best([two, far, one]) is one
    assert design_point.best([far, one, two]) is one
    assert design_point.best([far, two]) is far
    assert design_point.best([two, far]) is far
    assert design_point.misses(row(gain_max_db=7.2)) == ["gain"]
    assert design_point.misses(row(overshoot_pct=8.1, fc_ratio=3.2)) == ["fc_ratio", "overshoot"]
    with pytest.raises(DesignError):
        design_point.best([])


# RUNS

def test_a_missing_node_run_or_probe_fails(tmp_path):
    with pytest.raises(DesignError):
        design_point.read_corner(tmp_path, 1.0)
    with pytest.raises(DesignError):
        design_point.probe_values(tmp_path, 1.0)
    (tmp_path / "nodes_s1p00.log").write_text("@n.xint1.xtap.nsg13_lv_nmos[cgg] = 1.8e-14\n")
    with pytest.raises(DesignError):
        design_point.probe_values(tmp_path, 1.0)


def test_the_mim_follows_the_cap_corner():
    assert design_point.mim(29.5, "tt") == pytest.approx(1.31e-12, rel=0.01)
    assert design_point.mim(29.5, "ss_hot") / design_point.mim(29.5, "ff_hot") == pytest.approx(1.1 / 0.9, rel=0.01)


def test_noise_vectors_fall_into_elements():
    assert design_point.element("onoise_n.xint2.xtap.nsg13_lv_nmos") == ("xint2", "tap_a")
    assert design_point.element("onoise_n.xint1.xtbcn.nsg13_lv_nmos") == ("xint1", "tap_b")
    assert design_point.element("onoise_n.xint1.xm1p.nsg13_lv_nmos") == ("xint1", "core")
    assert design_point.element("onoise_n.xcm2.xpbp.nsg13_lv_pmos") == ("xcm2", "cmff_b")
    assert design_point.element("onoise_n.xcm2.xpd.nsg13_lv_pmos") == ("xcm2", "sense")
    assert design_point.element("onoise_rinn") == ("", "source")
    with pytest.raises(DesignError):
        design_point.element("onoise_n.xother.x1.nsg13_lv_nmos")


# THE POWER DECK AGAINST THE TOP LEVEL

def blocks_of(path, supplies=False):
    nets, lines = {}, {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if supplies and len(fields) == 4 and fields[0].startswith("va") and fields[1] == "vdd" and fields[3] == "0":
            nets[fields[2]] = "vdd"
        if fields and fields[0][:4] in ("xint", "xcm1", "xcm2", "xbia", "xdyn", "xwvb", "xwap", "xwan", "xwin", "xwop",
                                        "xwon"):
            lines[fields[0]] = fields[1:]
    return {name: [nets.get(net, net) for net in fields] for name, fields in lines.items()}


def test_the_power_deck_wires_the_blocks_as_the_top_level_does():
    deck = blocks_of(ROOT / "benches" / "model" / "power_groups.sp", supplies=True)
    assert deck == blocks_of(ROOT / "ip" / "hibquad.sp")
    assert len(deck) == 14

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "noise_groups.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NMOS = "n.xdut.{}.nsg13_lv_nmos"
PMOS = "n.xdut.{}.nsg13_lv_pmos"

# SCHEMATIC NETLIST
# element: nodes, as 'listing expand' gives them (drain, gate, source, bulk for a MOS)
SCHEMATIC = {
    NMOS.format("xint1.xm1p"): "xdut.xint1.bp inp vss vss",
    NMOS.format("xint1.xm3p"): "inp xdut.vbi xdut.xint1.bp vss",
    NMOS.format("xint1.xtap"): "xdut.xint1.tap inp vss vss",
    NMOS.format("xint1.xtacp"): "xdut.an2 xdut.vbi xdut.xint1.tap vss",
    NMOS.format("xint1.xtbp"): "xdut.xint1.tbp inp vss vss",
    NMOS.format("xint1.xtbcp"): "inp xdut.vbi xdut.xint1.tbp vss",
    NMOS.format("xint2.xtbp"): "xdut.xint2.tbp xdut.ap2 vss vss",
    NMOS.format("xint2.xtbcp"): "outp xdut.vbi xdut.xint2.tbp vss",
    PMOS.format("xint2.xsp1"): "xdut.xint2.sp1 xdut.vbp vdd vdd",
    PMOS.format("xint2.xwp1"): "xdut.ap2 xdut.codeb0 xdut.xint2.sp1 vdd",
    NMOS.format("xcm1.xsp"): "xdut.xcm1.sp inp vss vss",
    NMOS.format("xcm1.xscp"): "xdut.xcm1.cm xdut.vbi xdut.xcm1.sp vss",
    PMOS.format("xcm1.xpd"): "xdut.xcm1.cm xdut.xcm1.cm vdd vdd",
    PMOS.format("xcm1.xpap"): "xdut.an2 xdut.xcm1.cm vdd vdd",
    NMOS.format("xdyn.xm4r"): "xdut.vbi xdut.vbi xdut.xdyn.xr vss",
    NMOS.format("xdyn.xm2r"): "xdut.xdyn.xr xdut.vbi vss vss",
    "r.xdut.xint1.xc1.r1": "inp xdut.xint1.xc1.1",
    "c.xdut.xint1.xc1.c1": "xdut.xint1.xc1.1 inn",
    "c.xdut.xint1.xwap.c1": "inp vss",
    "rinp": "inp 0",
    "vmp": "outp outp_load",
}

# noise power of each source's parts, and the node that its channel reaches
PARTS = {
    NMOS.format("xint1.xm1p"): ({"flicker": 1e-14, "idid": 2e-14}, "a1"),
    NMOS.format("xint1.xm3p"): ({"idid": 1e-16}, "a1"),
    NMOS.format("xint1.xtap"): ({"idid": 4e-14}, "a2"),
    NMOS.format("xint1.xtbp"): ({"idid": 2e-15}, "a1"),
    NMOS.format("xint2.xtbp"): ({"flicker": 0.5e-14, "idid": 1e-14}, "out"),
    PMOS.format("xint2.xsp1"): ({"idid": 8e-15}, "a2"),
    PMOS.format("xint2.xwp1"): ({"idid": 1e-16}, "a2"),
    NMOS.format("xcm1.xsp"): ({"idid": 3e-17}, "bias"),
    PMOS.format("xcm1.xpd"): ({"idid": 2e-17}, "bias"),
    PMOS.format("xcm1.xpap"): ({"idid": 1e-14}, "a2"),
    NMOS.format("xdyn.xm2r"): ({"idid": 5e-16}, "bias"),
    "r.xdut.xint1.xc1.r1": ({"thermal": 3e-17, "1overf": 0.0}, "a1"),
    "rinp": ({"thermal": 1e-15, "1overf": 0.0}, "bench"),
}

# EXTRACTED NETLIST
# Same circuit with the devices renumbered, unlabelled inner nets, drain and source
# swapped on some devices, and a coupling capacitor between an inner net and node A2.
RENAMED = {
    NMOS.format("xint1.xm1p"): NMOS.format("xint1.x12"),
    NMOS.format("xint1.xm3p"): NMOS.format("xint1.x3"),
    NMOS.format("xint1.xtap"): NMOS.format("xint1.x40"),
    NMOS.format("xint1.xtbp"): NMOS.format("xint1.x7"),
    NMOS.format("xint2.xtbp"): NMOS.format("xint2.x7"),
    PMOS.format("xint2.xsp1"): PMOS.format("xint2.x1_n"),
    PMOS.format("xint2.xwp1"): PMOS.format("xint2.x2_n"),
}
EXTRACTED = {RENAMED.get(name, name): nodes for name, nodes in SCHEMATIC.items()}
EXTRACTED.update({
    NMOS.format("xint1.x12"): "vss inp xdut.xint1.a_10_20# vss",
    NMOS.format("xint1.x3"): "xdut.xint1.a_10_20# xdut.vbi inp vss",
    NMOS.format("xint1.x40"): "xdut.xint1.a_33_20# inp vss vss",
    NMOS.format("xint1.xtacp"): "xdut.xint1.a_33_20# xdut.vbi xdut.an2 vss",
    NMOS.format("xint1.x7"): "xdut.xint1.n9 inp vss vss",
    NMOS.format("xint1.xtbcp"): "inp xdut.vbi xdut.xint1.n9 vss",
    PMOS.format("xint2.x1_n"): "vdd xdut.vbp xdut.xint2.n4 vdd",
    PMOS.format("xint2.x2_n"): "xdut.xint2.n4 xdut.codeb0 xdut.ap2 vdd",
    "c.xdut.xint1.c5": "xdut.xint1.a_10_20# xdut.ap2",
})


def write_listing(path, elements=SCHEMATIC, extra=()):
    lines = ["\t* hibquad dynamic range at code 15", ""]
    models = set()
    for number, (name, nodes) in enumerate(elements.items(), 100):
        if name.startswith("n."):
            model = name.rsplit(".", 1)[0] + ":sg13g2_lv_psp"
            models.add(model)
            lines.append(f"  {number} : {name} {nodes} {model} w=    1.0e-05     l=1.3e-07")
        elif name.startswith("c."):
            lines.append(f"  {number} : {name} {nodes} c=4e-14")
        else:
            lines.append(f"  {number} : {name} {nodes} 1k")
    for model in sorted(models):
        lines.insert(2, f"   353 : .model {model} psp103va type=+1 level=103.60")
    lines.extend(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_plot(path, parts=PARTS, total=None, extra=(), renamed=None):
    lines = ["dr_db = 5.0e+01"]
    grand = 0.0
    for device, (components, _) in parts.items():
        device = (renamed or {}).get(device, device)
        lines.append(f"onoise_total_{device} = {2 * sum(components.values()):.10e}")
        for component, value in components.items():
            lines.append(f"onoise_total_{device}_{component} = {value:.10e}")
            grand += value
    lines.insert(0, f"onoise_total = {grand if total is None else total:.10e}")
    lines.extend(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_shares(parts=PARTS):
    power = dict.fromkeys(("a1", "a2", "out", "bias", "bench"), 0.0)
    for components, group in parts.values():
        power[group] += sum(components.values())
    grand = sum(power.values())
    return {group: 100 * value / grand for group, value in power.items()}


def run(plot, listing, nodes=None):
    command = [sys.executable, str(SCRIPT), str(plot), "--listing", str(listing)]
    if nodes is not None:
        command += ["--nodes", nodes]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (FIGURE.match(line).groups() for line in result.stdout.splitlines())}


def test_known_shares_on_the_schematic(tmp_path):
    shares = figures(run(write_plot(tmp_path / "plot.txt"), write_listing(tmp_path / "listing.txt")))
    assert len(set(expected_shares().values())) == 5
    for group, share in expected_shares().items():
        assert shares[f"noise_{group}_pct"] == pytest.approx(share, rel=1e-4)


def test_extracted_core_gives_the_same_shares(tmp_path):
    plot = write_plot(tmp_path / "plot.txt", renamed=RENAMED)
    shares = figures(run(plot, write_listing(tmp_path / "listing.txt", EXTRACTED)))
    for group, share in expected_shares().items():
        assert shares[f"noise_{group}_pct"] == pytest.approx(share, rel=1e-4)


@pytest.mark.parametrize("first, second", [(1e-14, 3e-14), (3e-14, 1e-14)])
def test_tap_b_feeds_a1_from_integrator_1_and_the_output_from_integrator_2(tmp_path, first, second):
    parts = {NMOS.format("xint1.xtbp"): ({"idid": first}, "a1"),
             NMOS.format("xint2.xtbp"): ({"idid": second}, "out")}
    shares = figures(run(write_plot(tmp_path / "plot.txt", parts), write_listing(tmp_path / "listing.txt")))
    assert shares["noise_a1_pct"] == pytest.approx(100 * first / (first + second))
    assert shares["noise_out_pct"] == pytest.approx(100 * second / (first + second))


def test_a_device_is_grouped_by_its_nets_not_its_name(tmp_path):
    # named as integrator 1's diode, wired as a tap of integrator 2 into the output
    elements = dict(SCHEMATIC)
    elements[NMOS.format("xint1.xm1p")] = "xdut.xint2.tbp xdut.ap2 vss vss"
    parts = {NMOS.format("xint1.xm1p"): ({"idid": 1e-14}, "out"), "rinp": ({"thermal": 3e-14}, "bench")}
    shares = figures(run(write_plot(tmp_path / "plot.txt", parts), write_listing(tmp_path / "listing.txt", elements)))
    assert shares["noise_out_pct"] == pytest.approx(25)
    assert shares["noise_a1_pct"] == 0


def test_a_source_that_reaches_two_nodes_fails(tmp_path):
    elements = dict(SCHEMATIC)
    elements["r.xdut.xint1.rleak"] = "xdut.xint1.bp xdut.ap2"
    result = run(write_plot(tmp_path / "plot.txt"), write_listing(tmp_path / "listing.txt", elements))
    assert result.returncode != 0 and "more than one node" in result.stderr and result.stdout == ""


def test_a_source_missing_from_the_listing_fails(tmp_path):
    elements = {name: nodes for name, nodes in SCHEMATIC.items() if name != PMOS.format("xcm1.xpap")}
    result = run(write_plot(tmp_path / "plot.txt"), write_listing(tmp_path / "listing.txt", elements))
    assert result.returncode != 0 and "not in the listing" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("line", [
    "  900 : n.xdut.xint1.xq.nsg13_lv_nmos xdut.xint1.bp inp vss vss nomodel w=1e-05",
    "  901 : r.xdut.xint1.rq inp",
])
def test_garbled_listing_fails(tmp_path, line):
    result = run(write_plot(tmp_path / "plot.txt"), write_listing(tmp_path / "listing.txt", extra=[line]))
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("text", ["", "\t* title only\n\n"])
def test_empty_listing_fails(tmp_path, text):
    listing = tmp_path / "listing.txt"
    listing.write_text(text)
    result = run(write_plot(tmp_path / "plot.txt"), listing)
    assert result.returncode != 0 and result.stdout == ""


def test_missing_listing_fails(tmp_path):
    result = run(write_plot(tmp_path / "plot.txt"), tmp_path / "absent.txt")
    assert result.returncode != 0 and result.stdout == ""


def test_parts_that_miss_the_total_fail(tmp_path):
    result = run(write_plot(tmp_path / "plot.txt", total=2e-13), write_listing(tmp_path / "listing.txt"))
    assert result.returncode != 0 and result.stdout == ""


def test_garbled_line_fails(tmp_path):
    plot = write_plot(tmp_path / "plot.txt", extra=["onoise_total_rinn_thermal = 1.0e-1x"])
    result = run(plot, write_listing(tmp_path / "listing.txt"))
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("text", ["", "dr_db = 50\n", "onoise_total = 0\n"])
def test_empty_or_missing_total_fails(tmp_path, text):
    path = tmp_path / "plot.txt"
    path.write_text(text)
    result = run(path, write_listing(tmp_path / "listing.txt"))
    assert result.returncode != 0 and result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt", write_listing(tmp_path / "listing.txt"))
    assert result.returncode != 0 and result.stdout == ""


# HIBQUAD3 NODES
# the section's node A0 on the input pins, the biquad's on ap1/an1 and ap2/an2
THIRD_ORDER_NODES = "inp:a0,inn:a0,ap1:a1,an1:a1,ap2:a2,an2:a2,outp:out,outn:out"
THIRD_ORDER = {
    NMOS.format("xint0.xm1p"): "xdut.xint0.bp inp vss vss",
    NMOS.format("xint0.xm3p"): "inp xdut.vbi xdut.xint0.bp vss",
    NMOS.format("xint0.xtap"): "xdut.xint0.tap inp vss vss",
    NMOS.format("xint0.xtacp"): "xdut.an1 xdut.vbi xdut.xint0.tap vss",
    NMOS.format("xint1.xm1p"): "xdut.xint1.bp xdut.ap1 vss vss",
    NMOS.format("xint1.xm3p"): "xdut.ap1 xdut.vbi xdut.xint1.bp vss",
    NMOS.format("xint1.xtap"): "xdut.xint1.tap xdut.ap1 vss vss",
    NMOS.format("xint1.xtacp"): "xdut.an2 xdut.vbi xdut.xint1.tap vss",
    NMOS.format("xint2.xtbp"): "xdut.xint2.tbp xdut.ap2 vss vss",
    NMOS.format("xint2.xtbcp"): "outp xdut.vbi xdut.xint2.tbp vss",
    NMOS.format("xdyn.xm2r"): "xdut.xdyn.xr xdut.vbi vss vss",
    "rinp": "inp 0",
}


def third_order_parts(a0, a1):
    return {
        NMOS.format("xint0.xm1p"): ({"idid": a0}, "a0"),
        NMOS.format("xint1.xm1p"): ({"flicker": a1 / 2, "idid": a1 / 2}, "a1"),
        NMOS.format("xint0.xtap"): ({"idid": 2e-15}, "a1"),
        NMOS.format("xint1.xtap"): ({"idid": 3e-15}, "a2"),
        NMOS.format("xint2.xtbp"): ({"idid": 4e-15}, "out"),
        NMOS.format("xdyn.xm2r"): ({"idid": 5e-16}, "bias"),
        "rinp": ({"thermal": 1e-16, "1overf": 0.0}, "bench"),
    }


@pytest.mark.parametrize("a0, a1", [(1e-14, 4e-14), (4e-14, 1e-14)])
def test_third_order_nodes_known_shares(tmp_path, a0, a1):
    parts = third_order_parts(a0, a1)
    listing = write_listing(tmp_path / "listing.txt", THIRD_ORDER)
    shares = figures(run(write_plot(tmp_path / "plot.txt", parts), listing, THIRD_ORDER_NODES))
    grand = sum(sum(components.values()) for components, _ in parts.values())
    assert shares["noise_a0_pct"] == pytest.approx(100 * a0 / grand, rel=1e-4)
    assert shares["noise_a1_pct"] == pytest.approx(100 * (a1 + 2e-15) / grand, rel=1e-4)
    assert shares["noise_a2_pct"] == pytest.approx(100 * 3e-15 / grand, rel=1e-4)
    assert shares["noise_out_pct"] == pytest.approx(100 * 4e-15 / grand, rel=1e-4)
    assert shares["noise_bias_pct"] == pytest.approx(100 * 5e-16 / grand, rel=1e-4)
    assert shares["noise_bench_pct"] == pytest.approx(100 * 1e-16 / grand, rel=1e-4)


def test_default_nodes_stay_hibquads(tmp_path):
    # without --nodes the input pins are node A1, as in the biquad
    parts = third_order_parts(1e-14, 4e-14)
    result = run(write_plot(tmp_path / "plot.txt", parts), write_listing(tmp_path / "listing.txt", THIRD_ORDER))
    shares = figures(result)
    grand = sum(sum(components.values()) for components, _ in parts.values())
    assert "noise_a0_pct" not in shares
    assert shares["noise_a1_pct"] == pytest.approx(100 * 1e-14 / grand, rel=1e-4)


@pytest.mark.parametrize("nodes", ["", "inp:a0,inn", "inp=a0", "inp:a0,inp:a1", "inp:bias", "inp:a0,,inn:a0"])
def test_garbled_nodes_fail(tmp_path, nodes):
    listing = write_listing(tmp_path / "listing.txt", THIRD_ORDER)
    result = run(write_plot(tmp_path / "plot.txt", third_order_parts(1e-14, 4e-14)), listing, nodes)
    assert result.returncode != 0 and "--nodes" in result.stderr and result.stdout == ""

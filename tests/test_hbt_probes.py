import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import hbt_probes  # noqa: E402
from hbt_probes import ProbeError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "probes"


def test_names_follow_the_hierarchy():
    circuits = hbt_probes.subcircuits([CASES / "top.sp"])
    assert hbt_probes.hbts(circuits, "top", "xdut") == ["q.xdut.xpair.xq1.qnpn13g2", "q.xdut.xpair.xq2.qnpn13g2"]


def test_written_file_saves_both_junctions(tmp_path):
    output = tmp_path / "probes.sp"
    hbt_probes.main(["hbt_probes.py", "top", "xdut", str(output), str(CASES / "top.sp")])
    lines = output.read_text().split("\n")
    assert ".save @q.xdut.xpair.xq2.qnpn13g2[vbe] @q.xdut.xpair.xq2.qnpn13g2[vbc]" in lines


def test_undefined_subcircuit_fails():
    circuits = hbt_probes.subcircuits([CASES / "unknown.sp"])
    with pytest.raises(ProbeError):
        hbt_probes.hbts(circuits, "top", "xdut")


def test_missing_netlist_fails():
    with pytest.raises(ProbeError):
        hbt_probes.subcircuits([CASES / "absent.sp"])


def test_block_without_hbt_fails():
    circuits = hbt_probes.subcircuits([CASES / "top.sp"])
    circuits["empty"] = [("xr", "rppd", ["a", "b", "gnd"])]
    with pytest.raises(ProbeError):
        hbt_probes.hbts(circuits, "empty", "xdut")


def test_dummy_is_kept_apart():
    live, dummies = hbt_probes.walk_hbts(hbt_probes.subcircuits([CASES / "array.sp"]), "array", "xdut")
    assert live == ["q.xdut.x3.qnpn13g2"]
    assert dummies == ["q.xdut.x7.qnpn13g2"]


def test_simulated_deck_walks_from_its_top_instance():
    live, dummies = hbt_probes.simulated(CASES / "run.sp", "xdut")
    assert live == ["q.xdut.xpair.xq1.qnpn13g2", "q.xdut.xpair.xq2.qnpn13g2", "q.xdut.xarray.x3.qnpn13g2"]
    assert dummies == ["q.xdut.xarray.x7.qnpn13g2"]


def test_simulated_deck_without_the_instance_fails():
    with pytest.raises(ProbeError):
        hbt_probes.simulated(CASES / "run.sp", "xbench")

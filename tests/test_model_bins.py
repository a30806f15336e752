from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from pulsetread import models, ngspice

NFET = ("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
HVT = ("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.5)
MODEL_CORNERS = ngspice.model_corners()
CORNER = {c.name: c for c in MODEL_CORNERS}
HVT_CORNERS = ("ss_125C_1v60", "ss_n40C_1v60", "tt_027C_1v80")
NGSPICE_RUNS = 7 + 3 + 3 + 1


@pytest.fixture(scope="module")
def runs():
    """All simulations of this file, corners in parallel; counts ngspice processes."""
    started = []
    real = ngspice.batch

    def counted(deck, workdir, name):
        started.append(1)
        return real(deck, workdir, name)

    cdl = models.devices(models.cdl_paths())
    assert cdl, "no sky130_fd_pr device in cells/*/*.cdl"
    with pytest.MonkeyPatch.context() as mp, ThreadPoolExecutor(os.cpu_count() or 1) as pool:
        mp.setattr(ngspice, "batch", counted)
        jobs = {("cdl", c.name): pool.submit(models.simulate, cdl, c) for c in MODEL_CORNERS}
        jobs |= {("hvt", n): pool.submit(models.simulate, [NFET, HVT], CORNER[n]) for n in HVT_CORNERS}
        results = {k: f.result() for k, f in jobs.items()}
    return cdl, results, len(started)


def test_cdl_bins_simulate_at_all_seven_corners(runs):
    cdl, results, _ = runs
    bad = [f"{d} at {c.name}: {results['cdl', c.name][d]}"
           for c in MODEL_CORNERS for d in cdl if results["cdl", c.name][d] is not True]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("corner", ["ss_125C_1v60", "ss_n40C_1v60"])
def test_hvt_w042_l05_refused_at_ss(runs, corner):
    _, results, _ = runs
    got = results["hvt", corner]
    assert isinstance(got[HVT], str) and "Pclm" in got[HVT] and "is not positive" in got[HVT], got[HVT]
    assert got[NFET] is True, got[NFET]  # the failure is attributed to the hvt device alone


def test_hvt_w042_l05_simulates_at_tt(runs):
    _, results, _ = runs
    assert results["hvt", "tt_027C_1v80"] == {NFET: True, HVT: True}


def test_ngspice_process_count(runs):
    assert runs[2] == NGSPICE_RUNS


def test_corners():
    assert [(c.process, c.temp, c.vdd) for c in MODEL_CORNERS] == [
        ("tt", 27, 1.80), ("ss", 125, 1.60), ("ss", -40, 1.60), ("tt", -40, 1.80),
        ("tt", 125, 1.80), ("ff", -40, 1.95), ("ff", 125, 1.95)]
    assert [c.name for c in MODEL_CORNERS] == [
        "tt_027C_1v80", "ss_125C_1v60", "ss_n40C_1v60", "tt_n40C_1v80", "tt_125C_1v80", "ff_n40C_1v95", "ff_125C_1v95"]


def test_deck_is_one_op_with_one_thread():
    deck = models._deck([NFET, HVT], CORNER["ss_125C_1v60"], ngspice.kit_lib())
    assert "sky130.lib.spice ss\n" in deck and ".temp 125\n" in deck and "vdd vdd 0 1.6\n" in deck
    assert "set num_threads=1" in deck and deck.count("\nop\n") == 1
    assert "x1 0 0 n1 vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5" in deck


def test_parser_comments_and_continuations(tmp_path):
    cdl = tmp_path / "a.cdl"
    cdl.write_text(
        "* XMC Y A VGND VNB sky130_fd_pr__nfet_01v8 w=9 l=9\n"
        ".SUBCKT a A Y VGND VNB VPB VPWR\n"
        "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
        "xmp0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt\n"
        "+ mult=1 w = 0.42\n"
        "+ l=0.5\n"
        "XU1 Y A VGND VPWR pt_ck12__clkinv_1\n"
        ".ENDS a\n")
    assert models.devices([cdl]) == [NFET, HVT]


def test_parser_garbled_line_raises(tmp_path):
    cdl = tmp_path / "b.cdl"
    cdl.write_text("XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W0.42 l=0.15\n")
    with pytest.raises(models.CdlError, match="no w="):
        models.devices([cdl])
    cdl.write_text("XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42u l=0.15\n")
    with pytest.raises(models.CdlError, match="not a number"):
        models.devices([cdl])


def test_parser_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        models.devices([tmp_path / "missing.cdl"])


@pytest.mark.parametrize("rc, out", [
    (0, "i(vm0) = 0.000000e+00\n"),           # off: no current
    (0, "i(vm0) = -2.0e-04\n"),               # wrong sign
    (0, "i(vm0) = nan\n"),
    (0, ""),                                  # nothing printed
    (1, "i(vm0) = 2.0e-04\n"),                # non-zero exit
    (0, "Fatal: Pclm = -0.19 is not positive.\ni(vm0) = 2.0e-04\n"),
    (None, ""),                               # timeout
])
def test_bad_output_is_a_failure(monkeypatch, rc, out):
    """No ngspice run: the batch process is replaced by a fixed answer."""
    monkeypatch.setattr(ngspice, "batch", lambda deck, workdir, name: (rc, out))
    got = models.simulate([NFET], CORNER["tt_027C_1v80"])
    assert isinstance(got[NFET], str), got


def test_parser_refuses_nf_and_mult(tmp_path):
    for extra in ("nf=2", "m=2", "mult=3"):
        p = tmp_path / "nokit.cdl"
        p.write_text(f"XM0 d g s b sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 {extra}\n")
        with pytest.raises(models.CdlError, match="each finger"):
            models.devices([p])

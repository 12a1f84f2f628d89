# ------------------------------------------------------------------------------------------------------------
# test_nbl_post.py: known-answer cases for benches/nbl_post.py
# ------------------------------------------------------------------------------------------------------------
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(os.path.dirname(HERE), "benches")]

import gen_macro  # noqa: E402
import nbl_post  # noqa: E402
import synth  # noqa: E402

NAMES = (["time", "v(clk)", "v(open)", "v(wlen)", "v(wde)", "v(kick)", "v(pre_b)", "v(sae)", "v(rd)", "v(wr)", "v(q)",
          "v(xcol.bl)", "v(xcol.blb)", "v(xcol.xwd.kickb)", "v(xcol.xwd.fg)"]
         + [f"v(a_l{b})" for b in range(4)] + [f"v(d_l{b})" for b in range(16)]
         + [f"v(xdec.ph{p})" for p in range(4)] + ["v(xdec.a0b)", "v(xdec.a1b)"]
         + [f"v(wl{r})" for r in range(16)] + [f"v(xcol.xc{r}.q)" for r in range(16)]
         + [f"v(xcol.xc{r}.qb)" for r in (0, 5, 10, 15)])


def run(tmp_path, capsys, names=NAMES, **kw):
    w = synth.macro(gen_macro.nbl_ops(), stored=gen_macro.NBL_STORED, step=20e-12, **kw)
    synth.write_table(tmp_path / "nbl.txt", w, names)
    nbl_post.main(["nbl_post.py", str(tmp_path), "1.4"])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if "=" in line and not line.startswith(" "):
            name, value = line.split("=")
            figures.setdefault(name.strip(), []).append(float(value))
    return figures


def test_known_dip_and_orderings(tmp_path, capsys):
    f = run(tmp_path, capsys)
    assert len(f["depth_mv"]) == 6                     # six writes
    assert f["depth_mv"] == pytest.approx([-150.0] * 6, abs=0.5)
    assert f["split_sae_mv"] == pytest.approx([300.0] * 4, abs=6)
    assert f["held_cells"] == [16]
    assert f["footer_lead_ns"][0] == pytest.approx(0.16, abs=0.02)
    assert f["t3_slack_ns"][0] == pytest.approx(0.20, abs=0.02)


def test_each_polarity_and_its_gap(tmp_path, capsys):
    f = run(tmp_path, capsys, depth=-0.15, depth_blb=-0.13)
    assert f["depth_bl_mv"] == pytest.approx([-150.0], abs=0.5)
    assert f["depth_blb_mv"] == pytest.approx([-130.0], abs=0.5)
    assert f["polarity_gap_mv"] == pytest.approx([20.0], abs=0.5)
    f = run(tmp_path, capsys, depth=-0.13, depth_blb=-0.15)
    assert f["polarity_gap_mv"] == pytest.approx([20.0], abs=0.5)


def test_read_stages(tmp_path, capsys):
    # 50% points from CLK's: WLEN 1.0 ns, the wordline 1.5 ns, SAE 2.5 ns, Q 4 ns
    f = run(tmp_path, capsys)
    assert f["stage_clk_wlen_ns"][0] == pytest.approx(1.00, abs=0.02)
    assert f["stage_wlen_wl_ns"][0] == pytest.approx(0.50, abs=0.02)
    assert f["stage_wl_rise_ns"][0] == pytest.approx(0.08, abs=0.02)
    assert f["stage_wl_sae_ns"][0] == pytest.approx(1.00, abs=0.02)
    assert f["stage_sae_q_ns"][-1] == pytest.approx(1.50, abs=0.02)


def test_shallower_dip_is_printed(tmp_path, capsys):
    f = run(tmp_path, capsys, depth=-0.08)
    assert max(f["depth_mv"]) == pytest.approx(-80.0, abs=0.5)


def test_kick_before_footer_is_negative(tmp_path, capsys):
    f = run(tmp_path, capsys, fg_at=2.7e-9)
    assert f["footer_lead_ns"][0] < 0


def test_missing_column_fails(tmp_path, capsys):
    with pytest.raises(ValueError, match="no column"):
        run(tmp_path, capsys, names=[n for n in NAMES if n != "v(xcol.xwd.fg)"])


def test_a_write_that_does_not_flip_is_a_function_error(tmp_path, capsys):
    # cycle 2 writes 0 into row 0 (holding 1); its Q and QB stay put: one unflipped write and one lost cell
    w = synth.macro(gen_macro.nbl_ops(), stored=gen_macro.NBL_STORED, step=20e-12)
    t = w["time"]
    s = synth.T0 + 2 * synth.PERIOD
    later = t > s
    w["v(xcol.xc0.q)"][later] = 1.4
    w["v(xcol.xc0.qb)"][later] = 0.0
    synth.write_table(tmp_path / "nbl.txt", w, NAMES)
    nbl_post.main(["nbl_post.py", str(tmp_path), "1.4"])
    out = capsys.readouterr().out
    figures = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in out.splitlines()
               if "=" in line and not line.startswith(" ") and line.split("=")[0].strip() in ("function_errors",)}
    assert figures["function_errors"] >= 2
    assert out.count("depth_mv =") == 6                # every write's depth still prints


def test_a_clean_run_has_no_function_error(tmp_path, capsys):
    f = run(tmp_path, capsys)
    assert f["function_errors"] == [0]


def run_kick(tmp_path, capsys, **kw):
    w = synth.macro(gen_macro.kick_ops(), stored=gen_macro.NBL_STORED, step=20e-12, **kw)
    synth.write_table(tmp_path / "kick.txt", w, NAMES)
    nbl_post.main(["nbl_post.py", "kick", str(tmp_path), "1.4"])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if "=" in line and not line.startswith(" "):
            name, value = line.split("=")
            figures.setdefault(name.strip(), []).append(float(value))
    return figures


def test_kick_bench_times_its_writes_only(tmp_path, capsys):
    f = run_kick(tmp_path, capsys)
    assert f["depth_mv"] == pytest.approx([-150.0] * 2, abs=0.5)        # one write of each polarity
    assert f["footer_lead_ns"][0] == pytest.approx(0.16, abs=0.02)
    assert f["t4_slack_ns"][0] > 0.15
    assert "t3_slack_ns" not in f and "t1_slack_ns" not in f


def test_kick_bench_early_kick_is_negative(tmp_path, capsys):
    f = run_kick(tmp_path, capsys, kick_at=1.55e-9, fg_at=1.35e-9)      # before the wordline is at 90%
    assert f["t4_slack_ns"][0] < 0

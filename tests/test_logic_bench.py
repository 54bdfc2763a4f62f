from tests import logic_sim

CONVERSIONS = 248
BENCH = [logic_sim.BENCHES / "ideal_front_end.sv", logic_sim.BENCHES / "tb_frisar_logic.sv"]


def run_bench(workdir, rtl_dir=logic_sim.RTL_DIR):
    return logic_sim.run_icarus(workdir, "tb_frisar_logic",
                                logic_sim.rtl_sources(rtl_dir) + BENCH)


def test_bench_passes(tmp_path):
    output = run_bench(tmp_path)
    assert logic_sim.counts(output, "code checks") == (CONVERSIONS, 0)
    assert logic_sim.counts(output, "timing checks") == (CONVERSIONS, 0)
    assert logic_sim.figure(output, "failures") == 0


def test_bench_fails_on_sample_high_before_edge_0(tmp_path):
    rtl_dir = logic_sim.patched_rtl(tmp_path, logic_sim.CASES / "sample_high_in_reset.patch")
    output = run_bench(tmp_path, rtl_dir)
    assert logic_sim.counts(output, "code checks") == (CONVERSIONS, 0)
    assert logic_sim.counts(output, "timing checks") == (CONVERSIONS - 1, 1)
    assert logic_sim.figure(output, "failures") == 1

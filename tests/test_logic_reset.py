import pytest

from tests import logic_sim

CASES = logic_sim.CASES


def run_reset(workdir, rtl_dir=logic_sim.RTL_DIR):
    return logic_sim.run_icarus(workdir, "tb_frisar_reset",
                                logic_sim.rtl_sources(rtl_dir) + [logic_sim.BENCHES / "tb_frisar_reset.sv"])


def test_outputs_known_after_reset(tmp_path):
    output = run_reset(tmp_path)
    passed, failed = logic_sim.counts(output, "reset checks")
    assert passed > 60 and failed == 0
    assert logic_sim.figure(output, "reset_unknown_outputs") == 0


# valid left out of reset stays unknown, sample high in reset is known but wrong
@pytest.mark.parametrize("patch, unknown", [("unreset_valid.patch", 1), ("sample_high_in_reset.patch", 0)])
def test_reset_test_fails_on_planted_bug(tmp_path, patch, unknown):
    rtl_dir = logic_sim.patched_rtl(tmp_path, CASES / patch)
    output = run_reset(tmp_path, rtl_dir)
    passed, failed = logic_sim.counts(output, "reset checks")
    assert failed > 0
    assert logic_sim.figure(output, "reset_unknown_outputs") == unknown

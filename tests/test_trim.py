# ==============================================================================
# test_trim.py : what the trim bench prints for one mismatch sample
# ==============================================================================
from corvid_ramp import trim

# one die's sweep, from sample 4 of the trim bench at tt (five samples, seed order)
SCALES = [0.73613, 0.76351, 0.79321, 0.82273, 0.86129, 0.89323, 0.92812, 0.96254,
          1.00435, 1.04147, 1.08231, 1.12230, 1.17389, 1.21710, 1.26499, 1.31154]


def figures(lines):
    return dict((name.strip(), float(value)) for name, value in (line.split("=") for line in lines))


def test_sample_reports_its_own_sweep_at_the_chosen_code():
    found = figures(trim.sample_report(SCALES, 8))
    assert found["trim_code"] == 8
    assert found["fs_standin_v"] == 1.00435
    assert abs(found["sweep_error_pct"] - 0.435) < 1e-9
    assert abs(found["largest_step_pct"] - 4.687) < 1e-3


def test_sample_prints_no_real_load_figure():
    names = figures(trim.sample_report(SCALES, 8))
    assert "full_scale_v" not in names
    assert "fs_error_pct" not in names
    assert "standin_difference_pct" not in names

"""Tests of the model bench's deck builders and log readers."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(1, os.path.join(os.path.dirname(__file__), ".."))
import model_bench  # noqa: E402

LOG = """Circuit: model
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
No. of Data Rows : 41
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
No. of Data Rows : 1
"""


def test_staircase_steps_up_in_time_and_samples_each_level():
    pwl, samples = model_bench.staircase()
    times = [float(word[:-1]) if word.endswith("n") else float(word) for word in pwl.split()[0::2]]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert len(samples) == len(model_bench.VCTRL)
    assert samples[0] < model_bench.WAKE_NS < samples[1]
    assert pwl.split()[-1] == "2"


def test_stepped_operating_points_are_counted_once_each():
    assert model_bench.later_operating_points(LOG) == (1, 3)
    assert model_bench.later_operating_points(LOG.replace("Note: Starting", "Note: started")) == (0, 3)


def test_bias_current_must_be_plausible():
    assert model_bench.bias_current({"i(vib1)": 1.7e-5}, "vib1") == pytest.approx(1.7e-5)
    with pytest.raises(ValueError):
        model_bench.bias_current({"i(vib1)": -1.7e-5}, "vib1")
    with pytest.raises(ValueError):
        model_bench.bias_current({}, "vib1")


def test_nodeset_copies_each_cell_and_skips_device_nodes():
    reference = {"time": 2.9e-7, "v(xb.y1)": 1.48, "v(x1.s)": 1.21, "v(x1.x12.t)": 0.0, "v(o1)": 1.55,
                 "v(vb1d)": 1.9}
    lines = model_bench.stage_nodeset(reference)
    for card in ("v(xb.y1)=1.48", "v(xbc.y1)=1.48", "v(x1s.s)=1.21", "v(x1c.s)=1.21", "v(o1s)=1.55",
                 "v(l1c)=1.55", "v(vb1dc)=1.9"):
        assert f".nodeset {card}\n" in lines
    assert ".t)" not in lines

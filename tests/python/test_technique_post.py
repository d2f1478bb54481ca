"""The technique bench's slot layout: the two runs' inputs, in the case and as the post script
checks them."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
from make_cases import RESET_SLOTS, TAIL_SLOTS, TECHNIQUE, WARMUP_INPUT, two_runs  # noqa: E402
from technique_post import inputs_differ  # noqa: E402


def test_second_run_repeats_the_first_after_the_reset():
    first = WARMUP_INPUT + TECHNIQUE
    values = two_runs(first)
    gap = TAIL_SLOTS + RESET_SLOTS
    assert len(values) == 2 * len(first) + gap
    assert values[len(first) + gap:] == first
    assert values[len(first):len(first) + gap] == [0.0] * gap


def test_bench_takes_the_slots_of_the_case():
    deck = (ROOT / "benches" / "technique.sp").read_text()
    params = dict(re.findall(r"^\.param (\w+)=(\S+)$", deck, re.M))
    assert int(params["reset_slots"]) == RESET_SLOTS
    assert int(params["tail_slots"]) == TAIL_SLOTS
    assert int(params["nslots"]) == len(WARMUP_INPUT + TECHNIQUE)


def test_equal_inputs_pass():
    vin = np.array(TECHNIQUE)
    assert inputs_differ(vin, vin + 0.5e-3).size == 0


def test_run_shifted_by_one_slot_is_found_in_both_orders():
    vin = np.array(TECHNIQUE)
    late = np.concatenate(([0.0], vin[:-1]))
    for a, b in ((vin, late), (late, vin)):
        bad = inputs_differ(a, b)
        assert bad.size > 0
        assert 1 in bad and 0 in bad


def test_one_sample_off_by_two_mv():
    vin = np.array(TECHNIQUE)
    other = vin.copy()
    other[4] += 2e-3
    assert list(inputs_differ(vin, other)) == [4]


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        inputs_differ(np.zeros(12), np.zeros(11))
    with pytest.raises(ValueError):
        inputs_differ([], [])

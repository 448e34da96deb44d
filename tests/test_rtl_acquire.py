"""benches.logic.acquire(): rx_logic (Verilator) locks around the model's Link and returns the stored
code, which must be the rate's half within 0.5 % on the typed tt law (not twice it, not a band off),
and the STORE rule's code on the run's own record of words: the mean of intg's code over TRACK's last
two complete windows, rounded half up (intg's code at the freeze before two)."""


import pytest

from benches import logic
from model import registers
from model.loop import DcoLaw, LM_HOLD, LM_TRACK, stored_by_rule



def test_acquire_returns_the_code_of_the_rate_and_fails_out_of_range(tmp_path):
    band, fine, trace = logic.acquire("tt", 1.25e9, "long", work=tmp_path)
    f = DcoLaw.typed("tt").f_hz(band, fine)
    assert abs(f / 625e6 - 1) < 0.005
    assert trace and trace[0][1] == 3                 # the cold start is in band 3
    k, rule_fine, sums = stored_by_rule([w[3] for w in trace], [w[4] for w in trace],
                                        registers.DEFAULTS["KW"])
    assert trace[k - 1][4] == LM_TRACK and trace[k][4] == LM_HOLD
    assert len(sums) >= 2, f"{len(sums)} windows in TRACK before the STORE: the mean is not exercised"
    assert fine == rule_fine                          # STORED as read through the register
    assert trace[-1][3] == trace[k - 1][3]            # intg frozen from the STORE's edge on
    with pytest.raises(RuntimeError, match="did not lock"):
        logic.acquire("tt", 2.0e9, "long", work=tmp_path, max_words=3000, rebuild=False)

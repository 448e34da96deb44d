"""benches.logic.acquire(): rx_logic (Verilator) locks around the model's Link and returns intg's
code, which must be the rate's half within 0.5 % on the typed tt law (not twice it, not a band off)."""


import pytest

from benches import logic
from model.loop import DcoLaw



def test_acquire_returns_the_code_of_the_rate_and_fails_out_of_range(tmp_path):
    band, fine, trace = logic.acquire("tt", 1.25e9, "long", work=tmp_path)
    f = DcoLaw.typed("tt").f_hz(band, fine)
    assert abs(f / 625e6 - 1) < 0.005
    assert trace and trace[0][1] == 3                 # the cold start is in band 3
    assert trace[-1][3] == fine                       # the stored code is intg's, as the trace ends
    with pytest.raises(RuntimeError, match="did not lock"):
        logic.acquire("tt", 2.0e9, "long", work=tmp_path, max_words=3000, rebuild=False)

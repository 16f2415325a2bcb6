"""The start-state bench (catrak.framing) at ss: both rx_dmx4 and rx_rstsync in ngspice, the odd
demux's dividers started in each of the four relative states, then reset; every state must give
right words with one and the same bit latency. It runs ngspice (four decks of 5.3 ns, CATRAK_JOBS at
once) and fails, never skips, where ngspice or the kit is missing."""
import pytest

from catrak import framing


@pytest.mark.ngspice
def test_start_states_at_ss_give_right_words_with_one_framing(tmp_path):
    res = framing.run("ss", str(tmp_path))
    assert framing.verdict(res) == [], framing.verdict(res)
    assert len(res) == 4
    for r in res:
        assert r["words"] >= framing.MIN_WORDS and r["errors"] == 0
        # the reset falls between the two demuxes' divider edges, clear of both
        assert r["margins"]["min_ps"] > 5.0
        # the odd demux's clkout follows the even one's by about half a DQS_I period
        assert 40.0 < r["post_phase_ps"] < 130.0
        assert r["odd_capture"]["setup_ps"] > 100.0 and r["odd_capture"]["hold_ps"] > 100.0

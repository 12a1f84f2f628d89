# ------------------------------------------------------------------------------------------------------------
# test_model_search.py: cases for the Vmin search's candidate supplies
# ------------------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from model import measure
from model import run_model as rm
from model import sram_model as sm

GOOD = measure.Access(split_one=1.0, split_zero=0.9, sae_width=6e-9, v_low=-0.05, faults=[])
RNG = np.random.default_rng(3)
RSNM = RNG.normal(0.300, 0.020, 100)
FLIP = RNG.normal(0.400, 0.050, 100)
OFFSETS = (RNG.normal(0.025, 0.016, 20), RNG.normal(-0.025, 0.016, 20))


class FakeDecks:
    """Decks whose runs fail where told (ngspice exits non-zero) and record the SA deck's window."""

    def __init__(self, broken=()):
        self.broken, self.windows = set(broken), {}

    def where(self, deck, vdd):
        return f"{deck}@{vdd}"

    def job(self, deck, vdd, params=()):
        return deck, vdd, dict(params)

    def run(self, jobs):
        for deck, vdd, params in jobs:
            if (deck, vdd) in self.broken:
                raise rm.ModelError(f"{deck}_{vdd}: ngspice exit 1")
            if deck == "model_sa":
                self.windows[vdd] = params["sa_window"]


@pytest.fixture
def fakes(monkeypatch):
    """Measurements by supply: the access deck works from 1.1 V up; below 1.2 V the SA deck's offsets sit at
    the bracket; at 1.25 V a cell does not flip."""
    def access(folder, vdd):
        if vdd < 1.1 - 1e-9:
            return GOOD._replace(faults=["cycle 1: the write of 0 did not flip row 0"])
        return GOOD

    def cells(folder):
        if folder == "model_cells@1.25":
            raise rm.ModelError(f"{folder}: instance xc7: flip sweep: the cell does not flip within the sweep")
        return RSNM, FLIP

    def sa(folder):
        if float(folder.split("@")[1]) < 1.2 - 1e-9:
            raise rm.ModelError(f"{folder}: offset of instance 3 (148.8 mV) is at the search's bracket")
        return OFFSETS

    monkeypatch.setattr(rm, "measure_access", access)
    monkeypatch.setattr(rm, "measure_cells", cells)
    monkeypatch.setattr(rm, "measure_sa", sa)


def test_a_deck_that_fails_at_a_supply_fails_that_supply(fakes):
    search = rm.Search(FakeDecks(broken=[("model_access", 1.3)]))
    for vdd, reason in ((1.3, "ngspice exit 1"), (1.05, "did not flip row 0"), (1.15, "at the search's bracket"),
                        (1.25, "does not flip")):
        found = search.candidate(vdd)
        assert not found.works and found.yield_ == 0.0 and reason in found.reason
        assert not search.holds(vdd)
    assert not search.works(1.3) and not search.works(1.05) and search.works(1.15)
    assert search.holds(1.2) and search.candidate(1.2).works


def test_the_sa_window_is_the_access_decks_pulse_below_the_fits(fakes):
    decks = FakeDecks()
    search = rm.Search(decks)
    search.candidate(1.2)
    search.candidate(1.45)
    assert decks.windows[1.2] == pytest.approx(6e-9 if 6e-9 < rm.MAX_WINDOW else rm.MAX_WINDOW)
    assert decks.windows[1.45] == rm.FIT_WINDOW


def test_the_candidate_assembles_its_write_margin_from_the_access_decks_level(fakes):
    found = rm.Search(FakeDecks()).candidate(1.2)
    assert found.wm.mu == pytest.approx(np.mean(FLIP) + 0.05)
    assert found.wm.sigma == pytest.approx(np.std(FLIP, ddof=1))
    assert found.split == pytest.approx(0.9)
    g0, g1 = sm.fit_pair(*OFFSETS)
    assert found.p_sense == pytest.approx(sm.p_sense(g0, g1, 1.0, 0.9))
    assert found.p_bit == pytest.approx(sm.p_bit(sm.fit_gaussian(RSNM), sm.Gaussian(np.mean(FLIP) + 0.05,
                                                                                   np.std(FLIP, ddof=1))))


def test_vmin_search_skips_a_failing_supply_and_reports_one_that_was_run(fakes):
    decks = FakeDecks()
    search = rm.Search(decks)
    search.candidates[rm.FIT_LOW] = search.candidate(rm.FIT_LOW)
    v_min, at_floor, below = rm.vmin_search(search)
    # works from 1.1 V; the SA deck fails at 1.1 and 1.15 V; 1.25 V (a cell that does not flip) is never asked
    assert (v_min, at_floor, below) == (1.2, False, 1.15)
    assert search.candidate(v_min).works
    assert not search.candidate(1.15).works and not search.candidate(1.1).works


def test_the_access_deck_at_the_lower_fit_must_work(fakes, monkeypatch):
    search = rm.Search(FakeDecks(broken=[("model_access", rm.FIT_LOW)]))
    with pytest.raises(rm.ModelError):
        rm.access_at_fit(search)
    monkeypatch.setattr(rm, "measure_access", lambda folder, vdd: GOOD._replace(faults=["cycle 0: SAE never rose"]))
    with pytest.raises(rm.ModelError):
        rm.access_at_fit(rm.Search(FakeDecks()))
    monkeypatch.setattr(rm, "measure_access", lambda folder, vdd: GOOD._replace(sae_width=1e-9))
    with pytest.raises(rm.ModelError):
        rm.access_at_fit(rm.Search(FakeDecks()))
    monkeypatch.setattr(rm, "measure_access", lambda folder, vdd: GOOD)
    assert rm.access_at_fit(rm.Search(FakeDecks())) == GOOD

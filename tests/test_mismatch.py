import json
import math

import numpy as np
import pytest

from dowse.devices import mismatch, tables
from dowse.devices.tables import TableError

# A size the fit never saw, and a seed of its own
SIZE = (3.0, 0.7)
SAMPLES = 200
SEED = 5


# Fit

def test_fit_recovers_a_pelgrom_coefficient():
    sizes = [(1.0, 1.0), (4.0, 4.0), (2.0, 0.5)]
    sigmas = [4e-3 * math.sqrt(2 / (w * l)) for w, l in sizes]
    assert mismatch.fit(sizes, sigmas) == pytest.approx(4e-3)


def test_fit_hand_value():
    # sigma of dVth for a 1 by 1 um pair is sqrt(2) AVT, so 5.66 mV means 4 mV um
    assert mismatch.fit([(1.0, 1.0)], [5.657e-3]) == pytest.approx(4e-3, rel=1e-3)


@pytest.mark.parametrize("sizes, sigmas", [
    ([(1.0, 1.0), (2.0, 2.0)], [1e-3]),
    ([(1.0, 1.0), (2.0, 2.0)], [1e-3, -1e-3]),
    ([(1.0, 1.0), (2.0, 2.0)], [1e-3, float("nan")]),
    ([], []),
])
def test_fit_refuses_bad_sigmas(sizes, sigmas):
    with pytest.raises(TableError):
        mismatch.fit(sizes, sigmas)


def test_pair_spread_hand_values():
    model = tables.DEVICES["nmos"]
    plots = []
    for vth_a, id_a in ((0.401, 1.01e-6), (0.399, 0.99e-6)):
        plots.append({
            f"@n.x0a.n{model}[vth]": np.array([vth_a]), f"@n.x0b.n{model}[vth]": np.array([0.4]),
            f"@n.x0a.n{model}[ids]": np.array([id_a]), f"@n.x0b.n{model}[ids]": np.array([1e-6]),
            f"@n.x0a.n{model}[gm]": np.array([1e-5]), f"@n.x0b.n{model}[gm]": np.array([1e-5]),
        })
    dvth, dbeta = mismatch.pair_spread(plots, "nmos", 0)
    assert dvth == pytest.approx([1e-3, -1e-3])
    # dbeta/beta = dI/I + (gm/I) dVth, with gm/I about 10
    assert dbeta[0] == pytest.approx(0.01 / 1.005 + 10 / 1.005 * 1e-3, rel=1e-6)


def test_pair_spread_missing_vector():
    with pytest.raises(TableError, match="no vector"):
        mismatch.pair_spread([{}], "nmos", 0)


# Stored coefficients

def test_coefficients_are_stored():
    coefficients = mismatch.load()
    for device in tables.DEVICES:
        avt, abeta = coefficients[device]
        assert 1e-3 < avt < 10e-3
        assert 0 < abeta < 0.05


def test_missing_coefficients(tmp_path):
    with pytest.raises(TableError, match="missing"):
        mismatch.load(tmp_path)


def test_garbled_coefficients(tmp_path):
    (tmp_path / "pelgrom.json").write_text(json.dumps({"nmos": {"avt_mv_um": "a lot"}}))
    with pytest.raises(TableError, match="cannot be read"):
        mismatch.load(tmp_path)


# Second simulation

@pytest.mark.parametrize("device", sorted(tables.DEVICES))
def test_fit_against_a_direct_monte_carlo(device, tmp_path):
    avt, abeta = mismatch.load()[device]
    (sigma_vth, sigma_beta), = mismatch.run(device, [SIZE], SAMPLES, SEED, tmp_path)
    area = SIZE[0] * SIZE[1]

    # 200 samples put about 5% of noise on a sigma
    assert sigma_vth == pytest.approx(avt * math.sqrt(2 / area), rel=0.15)
    assert sigma_beta == pytest.approx(abeta * math.sqrt(2 / area), rel=0.25)

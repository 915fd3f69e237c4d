import pytest

from nittank import contributors, phasenoise


def test_block_shares_known_answer_in_either_order():
    densities = {"m.xtail.xout1.m": 3e-11, "r.xtail.xrf.x0": 4e-11, "m.xbias.xmn_feed.m": 1e-10}
    found = contributors.shares(densities)
    assert [block for block, _, _ in found] == ["xbias", "xtail"]
    assert found[1][1] == pytest.approx(5e-11)
    assert found[0][2] == pytest.approx(0.8) and found[1][2] == pytest.approx(0.2)
    assert contributors.shares(dict(reversed(list(densities.items())))) == found


def test_block_shares_refuse_silence():
    with pytest.raises(phasenoise.NoiseError):
        contributors.shares({"m.xtail.xout1.m": 0.0})

import math

import pytest

from nittank import trim


def bank(code, c0=1.5e-12, step=0.12e-12, inductance=2e-9):
    return 1 / (2 * math.pi * math.sqrt(inductance * (c0 + step * code)))


def test_band_code_known_answer():
    # 2.4 GHz needs 2.199 pF, so (2.199 - 1.5) / 0.12 = 5.8 units: code 6
    points = [(4, bank(4)), (11, bank(11))]
    assert trim.band_code(points) == 6


def test_band_code_either_order():
    points = [(4, bank(4, c0=1.2e-12)), (11, bank(11, c0=1.2e-12))]
    assert trim.band_code(points) == trim.band_code(points[::-1]) == 8


def test_band_code_picks_nearest_in_frequency():
    # exactly halfway in capacitance is not halfway in frequency; check against brute force
    for c0 in (1.30e-12, 1.37e-12, 1.44e-12, 1.52e-12):
        points = [(11, bank(11, c0=c0)), (4, bank(4, c0=c0))]
        expected = min(range(16), key=lambda code: abs(bank(code, c0=c0) - 2.4e9))
        assert trim.band_code(points) == expected


def test_band_code_rejects_equal_codes():
    with pytest.raises(trim.TrimError, match="both"):
        trim.band_code([(4, 2.5e9), (4, 2.4e9)])


@pytest.mark.parametrize("value", [math.nan, math.inf, -2.4e9, 0.0])
def test_band_code_rejects_bad_values(value):
    with pytest.raises(trim.TrimError):
        trim.band_code([(4, value), (11, 2.2e9)])
    with pytest.raises(trim.TrimError):
        trim.band_code([(11, 2.2e9), (4, value)])


def test_band_code_rejects_flat_and_reversed():
    for points in ([(4, 2.4e9), (11, 2.4e9)], [(4, 2.2e9), (11, 2.6e9)]):
        with pytest.raises(trim.TrimError, match="does not fall"):
            trim.band_code(points)
        with pytest.raises(trim.TrimError, match="does not fall"):
            trim.band_code(points[::-1])


def test_band_code_rejects_out_of_range():
    with pytest.raises(trim.TrimError, match="outside"):
        trim.band_code([(4, bank(4, c0=0.1e-12)), (11, bank(11, c0=0.1e-12))])
    with pytest.raises(trim.TrimError, match="outside"):
        trim.band_code([(4, bank(4, c0=3.5e-12)), (11, bank(11, c0=3.5e-12))])


@pytest.mark.parametrize("code", [-1, 16, 4.0, True, "4"])
def test_band_code_rejects_bad_codes(code):
    with pytest.raises(trim.TrimError, match="code"):
        trim.band_code([(code, 2.5e9), (11, 2.2e9)])


def test_amplitude_code_known_answer():
    # 0.5 V at code 1 and 1.0 V at code 6 give 0.1 V a code: 0.78 V is code 3.8, so 4
    assert trim.amplitude_code([(1, 0.5), (6, 1.0)]) == 4
    assert trim.amplitude_code([(6, 1.0), (1, 0.5)]) == 4


def test_amplitude_code_unequal_in_both_orders():
    assert trim.amplitude_code([(1, 0.70), (6, 0.95)]) == 3
    assert trim.amplitude_code([(6, 0.95), (1, 0.70)]) == 3


def test_amplitude_code_rejects_flat_reversed_and_range():
    for points in ([(1, 0.8), (6, 0.8)], [(1, 0.9), (6, 0.6)]):
        with pytest.raises(trim.TrimError, match="does not rise"):
            trim.amplitude_code(points)
        with pytest.raises(trim.TrimError, match="does not rise"):
            trim.amplitude_code(points[::-1])
    with pytest.raises(trim.TrimError, match="outside"):
        trim.amplitude_code([(1, 0.2), (6, 0.3)])
    with pytest.raises(trim.TrimError, match="both"):
        trim.amplitude_code([(6, 0.8), (6, 0.9)])
    with pytest.raises(trim.TrimError):
        trim.amplitude_code([(1, math.nan), (6, 0.9)])


class Die:
    """A die whose frequency falls as the swing grows with the amplitude code, and whose swing grows
    with the amplitude code and falls a little with the band code."""

    def __init__(self, c0=1.2e-12, pull=0.004, swing_slope=0.06):
        self.c0, self.pull, self.swing_slope = c0, pull, swing_slope
        self.asked = []

    def frequency(self, band, amp):
        return bank(band, c0=self.c0) * (1 - self.pull * (amp - 4))

    def swing(self, band, amp):
        return 0.5 + self.swing_slope * amp - 0.002 * band

    def measure(self, codes):
        self.asked.append(list(codes))
        return [{"frequency": self.frequency(band, amp), "swing": self.swing(band, amp)} for band, amp in codes]


def nearest_band(die, amp):
    return min(range(16), key=lambda code: abs(die.frequency(code, amp) - 2.4e9))


def test_trim_codes_probe_the_band_again_at_the_die_amplitude_code():
    # at amplitude code 4 the nearest band is 8; the die trims to amplitude code 1, where the varactor
    # holds less charge and the frequency runs 1.2 % higher, so the nearest band at the held codes is 9
    die = Die(pull=0.004, swing_slope=0.2)
    band, amp = trim.trim_codes(die.measure)
    assert amp == 1
    assert nearest_band(die, 4) == 8
    assert band == nearest_band(die, amp) == 9
    assert die.asked[0] == [(4, 4), (11, 4)]
    assert die.asked[-1] == [(4, 1), (11, 1)]


def test_trim_codes_probe_once_when_the_amplitude_code_is_the_probes():
    die = Die(pull=0.004, swing_slope=0.07)
    band, amp = trim.trim_codes(die.measure)
    assert amp == trim.PROBE_AMPLITUDE
    assert len(die.asked) == 2
    assert band == nearest_band(die, amp)


def test_trim_codes_pass_on_a_bad_measurement():
    die = Die()

    def broken(codes):
        found = die.measure(codes)
        found[0]["frequency"] = math.nan
        return found

    with pytest.raises(trim.TrimError):
        trim.trim_codes(broken)

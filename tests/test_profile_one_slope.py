import re
from pathlib import Path

import pytest

from bondbreak.aging import shift
from bondbreak.aging.ledger import Entry, beyond_data
from bondbreak.aging.profile import ONE_SLOPE_WORDS, ProfileError, load

HAND = (Path(__file__).parent / "cases/profiles/hand.toml").read_text()


def write(tmp_path, text):
    p = tmp_path / "p.toml"
    p.write_text(text)
    return p


def without(keys, section, text=HAND):
    head, _, rest = text.partition(f"[{section}]\n")
    body, sep, tail = rest.partition("\n[")
    for key in keys:
        body, n = re.subn(rf"^{key} = .*\n?", "", body, count=1, flags=re.M)
        assert n == 1, key
    return head + f"[{section}]\n" + body + sep + tail


def with_line(line, section, text=HAND):
    return text.replace(f"[{section}]\n", f"[{section}]\n{line}\n", 1)


def test_one_slope_hcd_loads_flagged_and_ages_by_the_first_term(tmp_path):
    p = load(write(tmp_path, without(["P2", "n2", "S"], "hci.shift")))
    assert p.one_slope("hci.shift") and not p.one_slope("nbti")
    assert any("[hci.shift] has one slope" in f and ONE_SLOPE_WORDS in f for f in p.flags)
    # P1 AGE^n1 at AGE = 2.59e5 V^2 s: 6.2e-5 x 508.92 = 31.55 mV
    assert shift.hcd_shift(2.59e5, p.hci_shift) == pytest.approx(6.2e-5 * 2.59e5 ** 0.5, rel=1e-12)
    assert shift.hcd_shift(2.59e5, p.hci_shift) == pytest.approx(0.031553, rel=1e-4)
    # an upper bound on the two-slope shift of the same first term
    two = load(Path(__file__).parent / "cases/profiles/hand.toml")
    assert shift.hcd_shift(1e9, p.hci_shift) > shift.hcd_shift(1e9, two.hci_shift)


def test_one_slope_nbti_loads_flagged_and_ages_by_the_power_law(tmp_path):
    p = load(write(tmp_path, without(["N0", "S"], "nbti")))
    assert p.one_slope("nbti") and not p.one_slope("hci.shift")
    assert any("[nbti] has one slope" in f for f in p.flags)
    # A t^n at 1e8 s: 1.5e-3 x 10^1.36 = 1.5e-3 x 22.909 = 34.36 mV
    assert shift.nbti_shift(1e8, p.nbti) == pytest.approx(0.034363, rel=1e-4)


@pytest.mark.parametrize("keys,section,named", [(["P2"], "hci.shift", "P2"),
                                                (["n2", "S"], "hci.shift", "n2"),
                                                (["S"], "nbti", "S"), (["N0"], "nbti", "N0")])
def test_a_second_slope_in_part_fails_and_names_the_missing_key(tmp_path, keys, section, named):
    with pytest.raises(ProfileError, match=rf"missing key {section}\.{named} \("):
        load(write(tmp_path, without(keys, section)))


def test_data_keys_are_read_and_a_garbled_or_unknown_one_fails(tmp_path):
    p = load(write(tmp_path, with_line("AGE_max = 1e5", "hci.shift")))
    assert p.hci_shift["AGE_max"] == 1e5
    with pytest.raises(ProfileError, match="hci.shift.AGE_max"):
        load(write(tmp_path, with_line('AGE_max = "big"', "hci.shift")))
    with pytest.raises(ProfileError, match="hci.shift.AGE_max must be > 0"):
        load(write(tmp_path, with_line("AGE_max = 0", "hci.shift")))
    with pytest.raises(ProfileError, match="unknown key.*t_max_s"):
        load(write(tmp_path, with_line("t_max_s = 1e5", "hci.shift")))


def test_stress_vgs_other_than_the_supply_is_flagged(tmp_path):
    assert not any("vgs_v" in f for f in load(write(tmp_path, with_line("vgs_v = -1.8", "nbti"))).flags)
    flagged = load(write(tmp_path, with_line("vgs_v = -2.4", "nbti"))).flags
    assert any("nbti.vgs_v = -2.4 V" in f and "no voltage term" in f for f in flagged)


def entry(mechanism, mission):
    unit = "V^2 s" if mechanism == "HCD" else "s"
    return Entry("inv_1", "XM1", "m", "nmos" if mechanism == "HCD" else "pmos", mechanism, 1.0, unit,
                 mission, unit, 0.01, 1.0, 0.0, 1)


def test_mission_beyond_the_data_is_flagged_just_past_its_limit(tmp_path):
    p = load(write(tmp_path, with_line("t_max_s = 1e8", "nbti", with_line("AGE_max = 1e5", "hci.shift"))))
    assert beyond_data([entry("HCD", 1e5), entry("NBTI", 1e8)], p) == []
    flags = beyond_data([entry("HCD", 1.0001e5), entry("NBTI", 1.0001e8)], p)
    assert len(flags) == 2 and "hci.shift.AGE_max" in flags[0] and "nbti.t_max_s" in flags[1]
    # a profile that gives no data range flags nothing
    assert beyond_data([entry("HCD", 1e30)], load(write(tmp_path, HAND))) == []

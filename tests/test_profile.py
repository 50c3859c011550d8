import re
from pathlib import Path

import pytest

from bondbreak.aging import walk
from bondbreak.aging.profile import EXTRAPOLATED, ProfileError, load, only_corners

HAND = (Path(__file__).parent / "cases/profiles/hand.toml").read_text()


def write(tmp_path, text, name="p.toml"):
    p = tmp_path / name
    p.write_text(text)
    return p


def edit(key, value, text=HAND):
    new, n = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, count=1, flags=re.M)
    assert n == 1, key
    return new


def test_the_hand_profile_loads():
    p = load(Path(__file__).parent / "cases/profiles/hand.toml")
    assert p.name == "hand" and p.mission["signal_probability"] == 0.5 and p.flags == ()
    assert p.mission_s == pytest.approx(10 * 365.25 * 86400)


@pytest.mark.parametrize("key", ["vdd", "years", "activity", "load_pf", "a", "P1", "N0", "Ea_eV",
                                 "timing_corners"])
def test_a_missing_key_fails_and_names_it(tmp_path, key):
    text = re.sub(rf"^{key} = .*\n", "", HAND, count=1, flags=re.M)
    with pytest.raises(ProfileError, match=rf"missing key \S*{key}"):
        load(write(tmp_path, text))


@pytest.mark.parametrize("key,value", [("activity", '"often"'), ("S", "true"), ("N0", "[1]")])
def test_a_garbled_value_fails_and_names_it(tmp_path, key, value):
    with pytest.raises(ProfileError, match=key):
        load(write(tmp_path, edit(key, value)))


def test_garbled_toml_fails(tmp_path):
    with pytest.raises(ProfileError, match="garbled"):
        load(write(tmp_path, HAND + "\n[mission\n"))


@pytest.mark.parametrize("key,bad,good", [
    ("activity", "0.0", "1e-9"),
    ("activity", "-0.1", "1e-9"),
    ("signal_probability", "0.0", "1e-6"),
    ("signal_probability", "1.0", "0.999999"),
    ("years", "-1e-9", "0.0"),
])
def test_each_limit_just_past_its_edge(tmp_path, key, bad, good):
    with pytest.raises(ProfileError, match=key):
        load(write(tmp_path, edit(key, bad)))
    load(write(tmp_path, edit(key, good)))


def test_shape_factor_must_be_negative(tmp_path):
    text = HAND.replace("S = -2.0\n\n[nbti]", "S = 0.0\n\n[nbti]")
    with pytest.raises(ProfileError, match="hci.shift.S"):
        load(write(tmp_path, text))


def test_150_c_is_accepted_and_flagged(tmp_path):
    p = load(write(tmp_path, edit("temp_c", "150")))
    assert p.flags and EXTRAPOLATED in p.flags[0] and "150" in p.flags[0]
    assert load(write(tmp_path, edit("temp_c", "125"))).flags == ()
    assert load(write(tmp_path, edit("temp_c", "-40"))).flags == ()
    assert load(write(tmp_path, edit("temp_c", "-40.5"))).flags


def test_a_hold_shorter_than_the_edges_fails():
    edges = walk.eulerian_walk(1)
    # two edges of 1.2 ns each: the bench period 2 / (activity x clock) must exceed 2.4 ns
    with pytest.raises(ProfileError, match="holds shorter than the edges"):
        walk.schedule(1, edges, activity=1.0, clock_mhz=900, signal_probability=0.5, edge_s=1.2e-9)
    walk.schedule(1, edges, activity=1.0, clock_mhz=800, signal_probability=0.5, edge_s=1.2e-9)


def test_a_run_of_some_timing_corners_keeps_their_order_and_refuses_an_unlisted_one():
    prof = load(Path(__file__).parent / "cases" / "profiles" / "two_corners.toml")
    both = prof.mission["timing_corners"]
    assert len(both) == 2
    assert only_corners(prof, [both[1]]).mission["timing_corners"] == [both[1]]
    assert prof.mission["timing_corners"] == both          # the profile itself is untouched
    with pytest.raises(ProfileError, match="nokit_025C_1v80"):
        only_corners(prof, [both[0], "nokit_025C_1v80"])
    with pytest.raises(ProfileError, match="no timing corner"):
        only_corners(prof, [])

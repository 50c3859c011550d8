import re
from pathlib import Path

import pytest

from bondbreak.aging.dynamic import Dynamic
from bondbreak.aging.profile import ProfileError, load

CASES = Path(__file__).parent / "cases/profiles"
TEXT = (CASES / "dynamic_past_knee.toml").read_text()


def write(tmp_path, text):
    p = tmp_path / "p.toml"
    p.write_text(text)
    return p


def edit(key, value, text=TEXT):
    new, n = re.subn(rf"^{key} = [^#\n]*", f"{key} = {value} ", text, count=1, flags=re.M)
    assert n == 1, key
    return new


def test_the_section_loads():
    assert load(CASES / "dynamic_past_knee.toml").dynamic == Dynamic(0.5, 1.0, 1.2)


def test_without_the_section_there_is_no_correction():
    assert load(CASES / "hand.toml").dynamic is None


@pytest.mark.parametrize("key", ["r_h", "r_e", "v_h"])
def test_a_missing_key_fails_and_names_it(tmp_path, key):
    text = re.sub(rf"^{key} = .*\n", "", TEXT, count=1, flags=re.M)
    with pytest.raises(ProfileError, match=rf"missing key hci\.dynamic\.{key}"):
        load(write(tmp_path, text))


@pytest.mark.parametrize("key, value", [("r_h", '"low"'), ("r_e", "true"), ("v_h", "[1.2]"),
                                        ("r_e", "inf"), ("r_h", "nan")])
def test_a_garbled_key_fails_and_names_it(tmp_path, key, value):
    with pytest.raises(ProfileError, match=rf"hci\.dynamic\.{key}"):
        load(write(tmp_path, edit(key, value)))


@pytest.mark.parametrize("key, bad, good, words", [
    ("r_h", "0.0", "1e-9", "r_h must be > 0"),
    ("r_e", "0.5", "0.500001", "r_e must be > hci.dynamic.r_h"),
    ("r_e", "0.4", "0.500001", "r_e must be > hci.dynamic.r_h"),
    ("v_h", "0.0", "1e-9", "v_h must lie in"),
    ("v_h", "1.800001", "1.8", "v_h must lie in"),
])
def test_each_limit_just_past_its_edge(tmp_path, key, bad, good, words):
    with pytest.raises(ProfileError, match=words):
        load(write(tmp_path, edit(key, bad)))
    assert load(write(tmp_path, edit(key, good))).dynamic is not None


def test_an_unknown_key_or_section_fails(tmp_path):
    with pytest.raises(ProfileError, match=r"unknown key\(s\) in \[hci.dynamic\]: r_x"):
        load(write(tmp_path, TEXT.replace("v_h = 1.2", "v_h = 1.2\nr_x = 2")))
    with pytest.raises(ProfileError, match=r"unknown section\(s\) \[hci.dynamc\]"):
        load(write(tmp_path, TEXT.replace("[hci.dynamic]", "[hci.dynamc]")))

from pathlib import Path

import pytest

from bondbreak.spice import models
from bondbreak.spice.models import ModelError, flatten, reduced_text, with_reduced_models

CASES = Path(__file__).parent / "cases" / "models"
LIB = CASES / "kit.lib.spice"


def _kept_subckts(text: str) -> list[str]:
    return [ln.split()[1].lower() for ln in text.splitlines() if ln.lower().startswith(".subckt")]


def test_flatten_reads_includes_and_other_sections_in_order():
    text = "\n".join(flatten(LIB, "tt"))
    order = [".param corner_factor=1", ".param vth_shift=0.01", ".subckt dev_base", ".model nmos_model",
             ".subckt dev_a", ".subckt dev_b d", ".param after_devices=3", ".subckt dev_unused",
             ".param extra_param=5", ".subckt dev_extra"]
    at = [text.index(s) for s in order]
    assert at == sorted(at)
    assert "corner_factor=2" not in text


def test_a_continuation_after_a_comment_joins_the_statement_before_the_comment():
    statements = flatten(LIB, "tt")
    model = next(s for s in statements if s.startswith(".model nmos_model"))
    assert model == ".model nmos_model nmos level=1\n+ vto={0.4 + vth_shift}"
    assert not any(s.lstrip().startswith("*") for s in statements)


def test_reduced_keeps_what_the_instances_reach_and_every_other_statement():
    text, kept = reduced_text(LIB, "tt", {"dev_a"})
    assert kept == ["dev_a", "dev_base"]              # dev_a's X line names DEV_BASE in capitals
    assert _kept_subckts(text) == ["dev_base", "dev_a"]
    for s in (".param corner_factor=1", "+ tox_shift=0.02", ".model nmos_model", ".param after_devices=3",
              ".param extra_param=5"):
        assert s in text
    assert text.splitlines()[2] == ".lib tt" and text.splitlines()[-1] == ".endl tt"


def test_reduced_keeps_a_nested_subcircuit_with_its_parent_and_other_wanted_names():
    text, kept = reduced_text(LIB, "tt", {"DEV_B", "dev_extra", "nfet_nokit"})
    assert kept == ["dev_b", "dev_extra"]
    assert _kept_subckts(text) == ["dev_b", "inner", "dev_extra"]
    _, none = reduced_text(LIB, "tt", set())
    assert none == []


def test_another_section_reads_its_own_statements():
    text, kept = reduced_text(LIB, "ss", {"dev_unused"})
    assert "corner_factor=2" in text and "corner_factor=1" not in text and "extra_param" not in text
    assert kept == ["dev_unused"]


@pytest.mark.parametrize("section, says", [("ff", "no section ff"), ("open", "section open has no .endl")])
def test_a_missing_or_unclosed_section_fails(section, says):
    with pytest.raises(ModelError, match=says):
        flatten(LIB, section)


def test_a_missing_file_fails_with_its_name(tmp_path):
    lib = tmp_path / "m.lib"
    lib.write_text('.lib tt\n.include "gone.spice"\n.endl tt\n')
    with pytest.raises(ModelError, match="gone.spice"):
        flatten(lib, "tt")
    with pytest.raises(ModelError, match="missing"):
        flatten(tmp_path / "none.lib", "tt")


@pytest.mark.parametrize("body, says", [
    (".subckt a x\nR1 x 0 1k\n", "a has no .ends"),
    (".subckt a x\n.ends\n.subckt A x\n.ends\n", "defined twice"),
    (".subckt\n.ends\n", "without a name"),
    ("+ r=1\n", "continuation line with no statement"),
])
def test_a_garbled_section_fails(tmp_path, body, says):
    (tmp_path / "body.spice").write_text(body)
    lib = tmp_path / "m.lib"
    lib.write_text('.lib tt\n.include "body.spice"\n.endl tt\n')
    with pytest.raises(ModelError, match=says):
        reduced_text(lib, "tt", {"a"})


def test_a_section_opened_inside_a_section_fails(tmp_path):
    (tmp_path / "body.spice").write_text(".lib inner\n.endl inner\n")
    lib = tmp_path / "m.lib"
    lib.write_text('.lib tt\n.include "body.spice"\n.endl tt\n')
    with pytest.raises(ModelError, match="inside a section"):
        flatten(lib, "tt")


def test_a_deck_reads_the_reduced_section_of_its_own_instances(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell a y\nX1 y a 0 0 dev_a\n.ends cell\n")
    deck = (f'* t\n.lib "{LIB}" tt\n.include "cell.spice"\nXDUT a y cell\n.control\nop\n.endc\n.end\n')
    out = with_reduced_models(deck, tmp_path, tmp_path / "models")
    line = next(ln for ln in out.splitlines() if ln.startswith(".lib"))
    path = Path(line.split('"')[1])
    assert path.parent == tmp_path / "models" and line.endswith(" tt")
    assert _kept_subckts(path.read_text()) == ["dev_base", "dev_a"]
    # the same deck again names the same file, and a deck of other instances another
    assert with_reduced_models(deck, tmp_path, tmp_path / "models") == out
    bare = deck.replace('.include "cell.spice"\n', "").replace("XDUT a y cell", "X2 a y 0 0 dev_b")
    second = with_reduced_models(bare, tmp_path, tmp_path / "models")
    assert second.splitlines()[1] != out.splitlines()[1]


def test_a_deck_without_a_section_is_left_as_it_is(tmp_path):
    deck = "* t\nV1 a 0 1\n.end\n"
    assert with_reduced_models(deck, tmp_path, tmp_path / "models") == deck
    assert not (tmp_path / "models").exists()


def test_a_changed_model_file_gives_a_new_reduced_file(tmp_path):
    lib = tmp_path / "m.lib"
    lib.write_text(".lib tt\n.param p=1\n.endl tt\n")
    first = models.reduced_lib(lib, "tt", set(), tmp_path / "models")
    lib.write_text(".lib tt\n.param p=22\n.endl tt\n")
    second = models.reduced_lib(lib, "tt", set(), tmp_path / "models")
    assert first != second and ".param p=22" in second.read_text()


def test_an_indented_instance_line_still_names_its_subcircuit():
    assert "dev_a" in models.instance_words(["  X1 d g s b dev_a", "R1 a b 1k"])
    assert models.instance_words(["R1 a b 1k", "  M1 d g s b nmos_model"]) == set()

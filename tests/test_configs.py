"""Every step that a configuration runs starts the project's venv interpreter, not a bare python."""

import re
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT

STEPS = ("command", "build", "post")

# a python or python3.x on PATH, which need not have the project's packages; a path such as
# .venv/bin/python is not bare
BARE = re.compile(r"(?<![\w./-])python(?:\d+(?:\.\d+)*)?(?![\w./-])")

OLD_POST = "env PYTHONPATH=src python3 -m fujsampleprims.frontend gain-error $design"
NEW_POST = "env PYTHONPATH=src .venv/bin/python -m fujsampleprims.frontend gain-error $design"


# A configuration names its kind or includes one that does. tests/cases also holds design points,
# some garbled on purpose, so a file is picked by this line before it is parsed.
TOP_LINE = re.compile(r"(?m)^(kind|include)\s*=")


def configurations():
    candidates = [*ROOT.glob("signoff/*.toml"), *ROOT.glob("benches/*.toml"), *(ROOT / "tests" / "cases").rglob("*.toml")]
    found = sorted(path for path in candidates if TOP_LINE.search(path.read_text()))
    assert len(found) >= 10, found
    return found


def steps(table, where=""):
    """(place, text) of every command, build and post at any depth of a parsed TOML file."""
    if isinstance(table, dict):
        for key, value in table.items():
            place = f"{where}.{key}" if where else key
            if key in STEPS:
                if not isinstance(value, str):
                    raise ValueError(f"{place} is not a string")
                yield place, value
            else:
                yield from steps(value, place)
    elif isinstance(table, list):
        for index, item in enumerate(table):
            yield from steps(item, f"{where}[{index}]")


def bare_steps(path):
    """Steps of one configuration that start a bare python; a file that does not parse raises."""
    with Path(path).open("rb") as handle:
        parsed = tomllib.load(handle)
    return [f"{place} = {text!r}" for place, text in steps(parsed) if BARE.search(text)]


@pytest.mark.parametrize("path", configurations(), ids=lambda path: str(path.relative_to(ROOT)))
def test_no_step_starts_a_bare_python(path):
    assert bare_steps(path) == []


def test_the_gain_post_step_runs_the_venv():
    for name in ("signoff/cap_frontend.toml", "tests/cases/frontend_benches.toml"):
        assert NEW_POST in (ROOT / name).read_text(), name


def test_copy_with_the_old_post_line_fails(tmp_path):
    text = (ROOT / "signoff" / "cap_frontend.toml").read_text()
    assert text.count(NEW_POST) == 1
    copy = tmp_path / "cap_frontend.toml"
    copy.write_text(text.replace(NEW_POST, OLD_POST))
    assert bare_steps(copy) == [f"bench[1].post = {OLD_POST!r}"]


@pytest.mark.parametrize("step, bare", [
    ("python3 benches/coupling.py", True),
    ("python benches/coupling.py", True),
    ("python3.11 -m fujsampleprims.layoutcheck rings build/gds/x.gds", True),
    ("PYTHONPATH=src python -m fujsampleprims.layout.standalone tg_switch", True),
    ("make netlists && python3 benches/coupling.py", True),
    ("sh -c 'python3 -m fujsampleprims.frontend'", True),
    (".venv/bin/python benches/coupling.py", False),
    ("PYTHONPATH=src .venv/bin/python -m fujsampleprims.layoutcheck rings build/gds/x.gds", False),
    ("make netlists layout", False),
    ("env PYTHONPATH=src .venv/bin/python -m fujsampleprims.pythonic", False),
])
@pytest.mark.parametrize("table, key", [("fault", "command"), ("fault", "build"), ("bench", "post")])
def test_bare_python_is_told_from_the_venv(tmp_path, step, bare, table, key):
    path = tmp_path / "config.toml"
    path.write_text(f'[[{table}]]\nname = "x"\n{key} = "{step}"\n')
    assert bare_steps(path) == ([f"{table}[0].{key} = {step!r}"] if bare else [])


def test_step_that_is_not_text_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[bench]]\nname = "x"\ncommand = ["python3", "benches/coupling.py"]\n')
    with pytest.raises(ValueError, match=r"bench\[0\]\.command is not a string"):
        bare_steps(path)


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[bench]\nname = "x"\n')
    with pytest.raises(tomllib.TOMLDecodeError):
        bare_steps(path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bare_steps(tmp_path / "nothing.toml")

"""The front end's candidate grid: candidates from a base point, their files, and one run."""

import tomllib

import pytest

from conftest import drawn_sampler
from fujsampleprims import design
from fujsampleprims.sizing import frontend


@pytest.fixture
def base(cases):
    return tomllib.loads((cases / "frontend_drawn.toml").read_text())


def test_candidate_changes_only_the_named_keys(base):
    data = frontend.candidate(base, {"follower.nmos.w": 20, "bias.ibias": 40e-6})
    assert data["follower"]["nmos"]["w"] == 20
    assert data["bias"]["ibias"] == 40e-6
    assert data["sink"] == base["sink"]
    # the base is left as it was
    assert base["follower"]["nmos"]["w"] == 40


@pytest.mark.parametrize("key, words", [("follower.nmos.width", "no key 'width'"), ("buffer.nmos.w", "no table 'buffer'"),
                                        ("bias.vbias.low", "no table 'vbias'")])
def test_candidate_refuses_an_unknown_key(base, key, words):
    with pytest.raises(frontend.SizingError, match=words):
        frontend.candidate(base, {key: 1})


def test_written_point_loads_as_it_was(base, tmp_path):
    path = tmp_path / "point.toml"
    frontend.write_point(frontend.candidate(base, {"reset.nmos.w": 4, "reset.nmos.nf": 2}), path, "a candidate")
    assert path.read_text().startswith("# a candidate\n")
    assert tomllib.loads(path.read_text()) == frontend.candidate(base, {"reset.nmos.w": 4, "reset.nmos.nf": 2})
    point = design.load_frontend(path)
    assert (point.reset.w, point.reset.nf) == (4.0, 2)


@pytest.mark.parametrize("text, words", [("", "no [[candidate]]"), ('[[candidate]]\n"bias.vbias" = 0.4\n', "has no name"),
                                         ("[[candidate\n", "not valid TOML")])
def test_bad_grid_fails(cases, tmp_path, capsys, text, words):
    grid = tmp_path / "grid.toml"
    grid.write_text(text)
    assert frontend.main(["--grid", str(grid), "--design", str(cases / "frontend_drawn.toml"),
                          "--out", str(tmp_path / "out")]) == 1
    assert words in capsys.readouterr().err


def test_one_candidate_at_tt(base, cases, tmp_path):
    result = frontend.run("drawn", base, tmp_path, corners=("tt",), defines={"sampler": drawn_sampler(tmp_path)})
    assert set(result) == {column for column, _ in frontend.COLUMNS}
    # the chosen point settles well inside 10 ns, keeps its sink saturated and its follower in range
    assert 2 < result["settle_ns"] < 10
    assert 0.2 < result["follow_low_V"] < result["follow_high_V"] < 1.0
    assert result["sink_headroom_V"] > 0
    assert result["reset_ns"] < 39

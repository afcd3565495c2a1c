import pytest

from fujsampleprims import tomlfile


class CaseError(Exception):
    pass


def test_reads_a_table(cases):
    assert tomlfile.read(cases / "boot_good.toml", CaseError)["cell"] == "sample_hold_boot"


@pytest.mark.parametrize("case, words", [("boot_garbled.toml", "not valid TOML"), ("no_such_file.toml", "cannot read")])
def test_garbled_or_missing_file_raises_the_given_error(cases, case, words):
    with pytest.raises(CaseError, match=words) as caught:
        tomlfile.read(cases / case, CaseError)
    assert str(caught.value).startswith(str(cases / case))

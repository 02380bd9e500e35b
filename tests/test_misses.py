import pytest

import misses

ENTRY = """[[miss]]
test = "test_case"
case = "a case"
measured_pct = 12.6
limit_pct = 3.0
reason = "a reason"
"""


@pytest.fixture
def listing(tmp_path, monkeypatch):
    path = tmp_path / "misses.toml"
    monkeypatch.setattr(misses, "LIST", path)
    return path


def test_case_within_its_limit_passes_unlisted(listing):
    listing.write_text("")
    misses.judge("test_case", [2.99, -3.0], 3.0)


def test_listed_case_that_now_passes_fails(listing):
    listing.write_text(ENTRY)
    with pytest.raises(AssertionError, match="now passes"):
        misses.judge("test_case", [1.0, -2.0], 3.0)


def test_unlisted_miss_fails_just_past_the_limit(listing):
    listing.write_text("")
    with pytest.raises(AssertionError, match="not listed"):
        misses.judge("test_case", [-3.01, 1.0], 3.0)


def test_listed_miss_passes_within_a_point_in_both_orders(listing):
    listing.write_text(ENTRY)
    misses.judge("test_case", [11.7, -2.0], 3.0)
    misses.judge("test_case", [-2.0, -13.5], 3.0)
    with pytest.raises(AssertionError, match="now"):
        misses.judge("test_case", [11.5, 2.0], 3.0)


def test_garbled_or_short_entry_fails(listing):
    listing.write_text(ENTRY.replace('reason = "a reason"\n', ""))
    with pytest.raises(ValueError, match="reason"):
        misses.judge("test_case", [12.6], 3.0)
    listing.write_text("[[miss]\n")
    with pytest.raises(Exception):
        misses.judge("test_case", [12.6], 3.0)


def test_every_listed_miss_names_a_test():
    sources = "".join(path.read_text() for path in misses.LIST.parent.glob("test_*.py"))
    for name in misses.listed():
        # a parametrised case is listed as test[case]
        test = name.split("[", 1)[0]
        assert f"def {test}(" in sources, f"{name} is listed in {misses.LIST.name} but no test has that name"

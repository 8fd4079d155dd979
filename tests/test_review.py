# Review table against the pages it names

import re

import pytest

from conftest import ROOT

REVIEW = ROOT / "docs" / "review.md"
PAGE = ROOT / "docs" / "sizing_sg13g2.md"
COMPOSITE = "## Composite-cascode op-amp"


def row(text, ident):
    """The review table's one row of a finding."""
    rows = [line for line in text.splitlines() if line.startswith(f"| {ident} |")]
    assert len(rows) == 1, f"{len(rows)} rows of {ident} in the review table, not one"
    return rows[0]


def named_run(line, page):
    """Commit of the beside run that a row names, checked against the page that run wrote."""
    assert "ken-sizer beside --kit sg13g2" in line, "the row names no beside run"
    assert "docs/sizing_sg13g2.md" in line, "the row names no page"
    found = re.findall(r"run of commit ([0-9a-f]{7,40})", line)
    assert len(found) == 1, f"the row names {len(found)} commits, not one"
    assert f"at commit {found[0]}," in page, f"the page was not written by the run of commit {found[0]}"
    return found[0]


def section(page, heading):
    head, found, tail = page.partition(heading + "\n")
    assert found, f"the page has no section {heading}"
    return tail.split("\n## ")[0]


def number(pattern, text):
    match = re.search(pattern, text)
    assert match, f"no figure matches {pattern!r}"
    return match.groups()


def o1_row(part, corner):
    """Predicted and measured o1 shift and offset of a corner of the no-mismatch table."""
    head, found, table = part.partition("| Corner | o1 shift (mV) |")
    assert found, "the section has no table of the o1 shift"
    cells = number(rf"(?m)^\| {corner} \| ([-+0-9.]+) \| ([-+0-9.]+) \| ([-+0-9.]+) \| ([-+0-9.]+) \|", table)
    return [float(cell) for cell in cells]


def check_dr20(review, page):
    line = row(review, "DR-20")
    named_run(line, page)
    part = section(page, COMPOSITE)
    seed, offset = number(r"The sample of largest offset is seed (\d+), with ([-+0-9.]+) uV", part)
    low, high, swing = number(r"Its output swings from ([0-9.]+) to ([0-9.]+) mV, ([0-9.]+) mV peak to peak", part)
    limit = number(r"\| Saturation limit of the M6 stack \(mV\) \| ([0-9.]+) \| margin \+([0-9.]+) \|", part)
    assert f"Seed {seed} gives {offset} uV" in line
    assert f"from {low} to {high} mV ({swing} mV peak to peak)" in line
    assert f"{limit[1]} mV above the M6 stack's limit of {limit[0]} mV" in line


def check_dr21(review, page):
    line = row(review, "DR-21")
    named_run(line, page)
    shift, measured, offset, offset_measured = o1_row(section(page, COMPOSITE), "ss_hot")
    assert f"{measured:.2f} mV against {shift:.2f} mV predicted at ss_hot" in line
    assert f"{offset_measured:.1f} uV at ss_hot, where the sizer predicts {offset:.1f} uV" in line


@pytest.mark.parametrize("check", [check_dr20, check_dr21])
def test_rows_name_their_runs(check):
    print(f"{check.__name__}: {REVIEW.name} against {PAGE.name}")
    check(REVIEW.read_text(), PAGE.read_text())


# a row whose figures or run differ from the page, or that is missing or doubled
def swap(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


def test_other_commit_fails():
    review, page = REVIEW.read_text(), PAGE.read_text()
    commit = named_run(row(review, "DR-20"), page)
    with pytest.raises(AssertionError, match="not written by the run"):
        check_dr20(review.replace(f"run of commit {commit}", "run of commit 0000000"), page)


def test_other_seed_fails():
    review, page = REVIEW.read_text(), PAGE.read_text()
    seed, = number(r"Seed (\d+) gives", row(review, "DR-20"))
    other = "1" if seed != "1" else "2"
    with pytest.raises(AssertionError):
        check_dr20(swap(review, f"Seed {seed} gives", f"Seed {other} gives"), page)


def test_swapped_prediction_fails():
    review, page = REVIEW.read_text(), PAGE.read_text()
    shift, measured, _, _ = o1_row(section(page, COMPOSITE), "ss_hot")
    old = f"{measured:.2f} mV against {shift:.2f} mV predicted"
    with pytest.raises(AssertionError):
        check_dr21(swap(review, old, f"{shift:.2f} mV against {measured:.2f} mV predicted"), page)


def test_missing_or_doubled_row_fails():
    review, page = REVIEW.read_text(), PAGE.read_text()
    line = row(review, "DR-21")
    with pytest.raises(AssertionError, match="0 rows"):
        check_dr21(review.replace(line + "\n", ""), page)
    with pytest.raises(AssertionError, match="2 rows"):
        check_dr21(review.replace(line, line + "\n" + line), page)


def test_page_without_its_section_fails():
    review, page = REVIEW.read_text(), PAGE.read_text()
    with pytest.raises(AssertionError, match="no section"):
        check_dr20(review, page.replace(COMPOSITE, "## Other circuit"))

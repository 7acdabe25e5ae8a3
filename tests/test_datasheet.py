"""The datasheet generator's reading of a sign-off run's values (tests/cases, written here
in the layout of signoff's spec/values.csv) and its worst-point pick."""
import re
from pathlib import Path

import pytest

from hogdband import datasheet
from hogdband.corners import worst

CASES = Path(__file__).parent / "cases"
CORNERS = {"tt": {"vdd": 2.5, "temp": 27}, "slow": {"vdd": 2.375, "temp": 85}, "fast": {"vdd": 2.625, "temp": -20}}


def test_values_reads_points_samples_and_swept_parameters():
    v = datasheet.values(CASES / "signoff_values.csv", CORNERS)
    assert {r["where"] for r in v["s21_140"]} >= {"slow temp=85 vdd=2.375"}
    slow = next(r for r in v["s21_140"] if r["corner"] == "slow")
    assert (slow["vdd"], slow["temp"], slow["value"]) == (2.375, 85.0, 16.0894)
    assert [r["sample"] for r in v["imbalance"]] == [1, 4, 7]     # after the point's words too
    assert v["power"][0]["vdd"] == 2.5 and v["power"][0]["temp"] == 27     # the corner's own point
    assert next(r for r in v["s21_140"] if "ireffac" in r)["ireffac"] == 0.9


def test_worst_point_and_its_words():
    v = datasheet.values(CASES / "signoff_values.csv", CORNERS)
    pick = worst(v["s21_140"], "value", "min")
    assert datasheet.where(pick) == "slow, 2.375 V, 85 C"
    assert datasheet.where(worst(v["imbalance"], "value", "max")) == "tt, sample 4"


def test_values_refuses_an_unknown_corner():
    with pytest.raises(ValueError, match="unreadable point"):
        datasheet.values(CASES / "signoff_values_garbled.csv", CORNERS)


def test_a_missing_run_fails():
    with pytest.raises(FileNotFoundError):
        datasheet.values(CASES / "no_such_run.csv", CORNERS)


def test_readme_results_rewrites_only_between_its_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# top\n\n{datasheet.README_BEGIN}\nold table\n{datasheet.README_END}\n\nrest\n")
    datasheet.readme_results(readme, "| row |\n|---|", "OPEN")
    text = readme.read_text()
    assert "old table" not in text and "| row |" in text and "SIGNOFF OPEN" in text
    assert text.startswith("# top\n") and text.endswith("\n\nrest\n")


def test_readme_results_refuses_a_readme_without_its_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# top\n{datasheet.README_BEGIN}\nno end marker\n")
    with pytest.raises(ValueError, match="markers"):
        datasheet.readme_results(readme, "| row |", "OPEN")
    assert readme.read_text() == f"# top\n{datasheet.README_BEGIN}\nno end marker\n"


def test_the_readme_opens_with_the_ip_its_diagram_and_its_results():
    """The README as it began (issue 22, item 7): what the IP is, its block diagram, then
    the results with the generated table between its markers (once each, which the
    generator needs); the longer sections follow."""
    text = (datasheet.ROOT / "README.md").read_text()
    assert text.count(datasheet.README_BEGIN) == 1 and text.count(datasheet.README_END) == 1
    headings = re.findall(r"^## (.+)$", text, re.M)
    assert headings[0] == "Results", headings
    assert headings.index("Design point") > 0 and headings.index("Interface") > 0
    head = text.split("\n## ", 1)[0]
    assert head.startswith("# hogdband\n\nhogdband is a 140 GHz low-noise amplifier IP")
    assert head.count("```") == 2                      # the block diagram, before any section
    results = text.split("\n## Results\n", 1)[1].split("\n## ", 1)[0]
    assert datasheet.README_BEGIN in results and datasheet.README_END in results

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "tables"

spec = importlib.util.spec_from_file_location("tables", ROOT / "doc" / "tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


@pytest.fixture
def project(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(CASE, copy)
    return copy


def run(project, *extra):
    return tables.main(["--project", str(project), "--runs", str(project / "runs"),
                        "--commit", "0000000", "--label", "test run", *extra])


def datasheet_text(project):
    assert run(project) == 0
    return (project / "doc" / "datasheet.rst").read_text()


def readme_rows(project):
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.strip("|\n").split("|")]
            for line in (project / "README.md").read_text().splitlines()
            if line.startswith("| ") and not line.startswith("| Row")}


def test_readme_table_takes_the_worst_sample_of_each_corner(project):
    assert run(project) == 0
    rows = readme_rows(project)

    # a lone max: the larger magnitude, whichever sign and order it comes in
    assert rows["offset"][4:7] == ["-4.5", "-6", ""]
    # a lone min: the smaller, in either order
    assert rows["step"][4:7] == ["25", "22", ""]
    # a band: the farthest from its middle
    assert rows["trim_step"][4:5] == ["2.9"]
    assert rows["tracking_bw (bosc_core)"][4:7] == ["1.547", "1.287", "1.708"]


def test_readme_table_names_run_netlist_and_status(project):
    assert run(project) == 0
    text = (project / "README.md").read_text()
    assert "test run of signoff/bosc.toml and signoff/bosc_core.toml at commit 0000000" in text
    assert "stale table" not in text
    assert text.endswith("Text after the table.\n")

    rows = readme_rows(project)
    assert rows["offset"][3] == "extracted core, other blocks schematic"
    assert rows["model_agreement"][3] == "model against extracted core"
    assert rows["trim_step"][3] == "model, fitted to extracted core"
    assert rows["tracking_bw (bosc_core)"][3] == "extracted"
    # rows with the same words take the run's statuses in order
    assert rows["step"][7] == "met on the schematic"
    assert rows["step_tt"][7] == "met at tt"
    assert rows["offset"][1:3] == ["at most 5, 2 samples", "mV"]
    assert rows["trim_step"][1] == "2 to 3, 2 samples (stretch)"


def test_datasheet_gets_the_same_table(project):
    text = datasheet_text(project)
    assert "stale table" not in text
    assert "   * - offset\n     - at most 5, 2 samples\n     - mV\n" in text
    assert "     - -4.5\n     - -6\n     -\n     - missed, pending\n" in text


@pytest.mark.parametrize("name", ["non_numeric.csv", "unknown_corner.csv", "swapped_header.csv",
                                  "short_line.csv", "header_only.csv", "empty.csv"])
def test_garbled_values_fail_and_write_nothing(project, name, capsys):
    shutil.copy(CASE / "garbled" / name, project / "runs" / "bosc" / "spec" / "values.csv")
    before = (project / "README.md").read_text()
    assert run(project) == 1
    assert (project / "README.md").read_text() == before
    assert capsys.readouterr().err.startswith("tables: ")


def test_missing_run_or_table_fails(project):
    (project / "runs" / "bosc_core" / "spec" / "table.md").unlink()
    assert run(project) == 1
    shutil.rmtree(project / "runs" / "bosc_core")
    assert run(project) == 1


def test_row_missing_from_the_run_fails(project):
    table = project / "runs" / "bosc" / "spec" / "table.md"
    table.write_text("\n".join(line for line in table.read_text().splitlines()
                               if "Trim step" not in line) + "\n")
    assert run(project) == 1


def test_missing_marker_fails_and_leaves_the_other_file(project):
    datasheet = project / "doc" / "datasheet.rst"
    datasheet.write_text(datasheet.read_text().replace(tables.DATASHEET_END, ""))
    before = (project / "README.md").read_text()
    assert run(project) == 1
    assert (project / "README.md").read_text() == before


def test_run_outside_a_checkout_has_no_commit(project):
    assert tables.main(["--project", str(project), "--runs", str(project / "runs")]) == 1


def test_sigma_row_gives_the_sigma_of_its_samples(project):
    assert run(project) == 0
    rows = readme_rows(project)

    # 1 and 3 give sqrt(2) about their mean; -0.5 and 0.5 give sqrt(0.5), not the worst sample
    assert rows["gain"][4:7] == ["1.414", "0.7071", ""]
    assert rows["gain"][1] == "sigma at most 0.95, 2 samples"


def test_sigma_given_by_the_run_is_taken_as_it_stands(project):
    values = project / "runs" / "bosc" / "spec" / "values.csv"
    text = values.read_text().replace("gain,tt sample 1,1.0,%,schematic\ngain,tt sample 2,3.0,%,schematic\n",
                                      'gain,"tt, sigma of 20 samples",0.25,%,schematic\n')
    values.write_text(text)
    assert run(project) == 0
    assert readme_rows(project)["gain"][4:7] == ["0.25", "0.7071", ""]


@pytest.mark.parametrize("where", ['"tt, mean of 20 samples"', '"tt, sigma of samples"', '"tt, sigma"'])
def test_other_statistic_or_garbled_place_fails(project, where):
    values = project / "runs" / "bosc" / "spec" / "values.csv"
    values.write_text(values.read_text() + f"gain,{where},0.25,%,schematic\n")
    assert run(project) != 0


def test_model_terms_keep_each_channel_in_its_place(project):
    text = datasheet_text(project)
    assert "stale terms" not in text
    assert "model bench and the offset bench of the test run of signoff/bosc.toml at commit 0000000" in text
    assert "   * - sampler gain g, A / B\n     - 1.01 / 0.99\n     - 1.027 / 1.025\n     - 0.995 / 0.996\n" in text
    assert "   * - trim step (MHz / mV at hold)\n     - 1.97 / 2.52\n" in text
    # 4 and -2 mV give 3 sqrt(2); the other corners have no samples
    assert "   * - untrimmed offset sigma (mV)\n     - 4.243 (2 samples)\n     -\n     -\n" in text


@pytest.mark.parametrize("line", ["f0_a_mhz = fast", None])
def test_garbled_or_missing_model_figure_fails(project, line):
    log = project / "runs" / "bosc" / "spec" / "model" / "slow_cold" / "command.log"
    kept = [text for text in log.read_text().splitlines() if not text.startswith("f0_a_mhz")]
    log.write_text("\n".join(kept + ([line] if line else [])) + "\n")
    before = (project / "doc" / "datasheet.rst").read_text()
    assert run(project) == 1
    assert (project / "doc" / "datasheet.rst").read_text() == before


def test_missing_model_run_or_offset_figure_fails(project):
    offset = project / "runs" / "bosc" / "spec" / "offset" / "tt_sample_2" / "command.log"
    offset.write_text("trim_code = 15\n")
    assert run(project) == 1
    offset.write_text("untrimmed_signed_mv = -2.0000\n")
    assert run(project) == 0
    (project / "runs" / "bosc" / "spec" / "model" / "fast_hot" / "command.log").unlink()
    assert run(project) == 1


def test_failed_offset_sample_is_counted_not_taken(project):
    folder = project / "runs" / "bosc" / "spec" / "offset" / "tt_sample_3"
    folder.mkdir()
    (folder / "command.log").write_text("offset bench failed: ngspice exited 1 on offset_c8_h0_mid.sp\n")
    text = datasheet_text(project)
    assert "   * - untrimmed offset sigma (mV)\n     - 4.243 (2 samples, 1 failed)\n" in text

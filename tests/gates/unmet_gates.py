"""Gates of the unmet list (checks/unmet.py): its rows, its records, the release."""
import importlib.util, subprocess, sys, tempfile
from pathlib import Path

from framework import gate

ROOT = Path(__file__).resolve().parents[2]
_spec = importlib.util.spec_from_file_location("unmet", ROOT / "checks" / "unmet.py")
unmet = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(unmet)

HEAD = "| id | what | bound or goal | measured | command | issue |\n|---|---|---|---|---|---|\n"
ROW = "| {id} | dly_trim rise/fall | <= 5.3 ps | {m} | make corners | {issue} |\n"


def rows_of(text):
    with tempfile.NamedTemporaryFile("w", suffix=".md", delete=False) as f:
        f.write("# Unmet\n\n" + text)
    rows, problems = unmet.read_rows(f.name)
    Path(f.name).unlink()
    return rows, problems + unmet.row_problems(rows)


def list_ok(text):
    return not rows_of(text)[1]


def records_ok(text, records):
    rows, _ = rows_of(text)
    return not unmet.record_problems(rows, [r + ("t.tsv",) for r in records])


ONE = HEAD + ROW.format(id="rf_mismatch dly_trim_1_2_4 ff 1.8", m="5.5 ps", issue="#11")

(gate("unmet-rows", check="unmet-check list", limit="every row: id unique, all six columns filled, issue #N",
      source="checks/unmet.py:row_problems")
 .case("one complete row passes", True, lambda: list_ok(ONE))
 .case("an empty measured column fails", False, lambda: list_ok(HEAD + ROW.format(id="x", m=" ", issue="#11")))
 .case("an issue that is not #N fails", False, lambda: list_ok(HEAD + ROW.format(id="x", m="1", issue="11")))
 .case("one id twice fails", False, lambda: list_ok(ONE + ROW.format(id="rf_mismatch dly_trim_1_2_4 ff 1.8", m="2", issue="#11")))
 .case("a row with 5 columns fails", False, lambda: list_ok(HEAD + "| a | b | c | d | #11 |\n")))

MISS = ("MISS", "rf_mismatch dly_trim_1_2_4 ff 1.8", "code 0 5.5 ps > 5.3")
(gate("unmet-records", check="unmet-check list",
      limit="a MISS record must be a row; a row recorded MET must go",
      source="checks/unmet.py:record_problems")
 .case("a listed miss passes", True, lambda: records_ok(ONE, [MISS]))
 .case("no records pass", True, lambda: records_ok(ONE, []))
 .case("a miss not on the list fails", False, lambda: records_ok(ONE, [MISS, ("MISS", "rf_mismatch dly_trim_1_2_4 ff 1.2", "x")]))
 .case("a listed row now met fails", False, lambda: records_ok(ONE, [("MET", MISS[1], "5.2 ps")]))
 .case("a met figure that is not listed passes", True, lambda: records_ok(ONE, [("MET", "trim dly_trim_1_2_4", "")])))

(gate("unmet-record-ids", check="make corners / array-add16 / tdc records",
      limit="PASS line -> MET, FAIL line -> MISS, id = the text before ':'",
      source="checks/unmet.py:to_records")
 .case("a FAIL line is a miss with its id", True,
       lambda: unmet.to_records(["FAIL rf_mismatch dly_trim_1_2_4 ff 1.8: code 0"]) == [("MISS", MISS[1], "code 0")])
 .case("a PASS line is met", True, lambda: unmet.to_records(["PASS adder-ss add16"])[0][0] == "MET")
 .case("a FAIL line read as met fails", False, lambda: unmet.to_records(["FAIL adder-ss add16: wrong S3"])[0][0] == "MET"))

def recorded(lines):
    """The command line the make targets run: `unmet.py record --out F --source S RESULT_FILE`."""
    with tempfile.TemporaryDirectory() as d:
        Path(d, "r.txt").write_text("".join(l + "\n" for l in lines))
        subprocess.run([sys.executable, str(ROOT / "checks" / "unmet.py"), "record", "--out", f"{d}/o.tsv",
                        "--source", "t", f"{d}/r.txt"], check=True, capture_output=True)
        return Path(d, "o.tsv").read_text().splitlines()


(gate("unmet-record-cli", check="make corners / array-add16 / tdc records",
      limit="`unmet.py record` writes one MISS per FAIL line and one MET per PASS line",
      source="checks/unmet.py:main (record)")
 .case("a FAIL and a PASS line give a MISS and a MET", True,
       lambda: recorded(["FAIL adder-ss add16: stalled", "PASS adder-tt add16"]) ==
       ["MISS\tadder-ss add16\tstalled", "MET\tadder-tt add16\t"])
 .case("a FAIL line recorded as met fails", False,
       lambda: recorded(["FAIL adder-ss add16: stalled"])[0].startswith("MET")))

(gate("release", check="make release", limit="tagged only while the list holds 0 rows",
      source="checks/unmet.py:release_allowed")
 .case("an empty list releases", True, lambda: unmet.release_allowed(*rows_of(HEAD)))
 .case("one row refuses", False, lambda: unmet.release_allowed(*rows_of(ONE)))
 .case("a malformed list refuses", False, lambda: unmet.release_allowed(*rows_of(HEAD + "| a | b |\n"))))

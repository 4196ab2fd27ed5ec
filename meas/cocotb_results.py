"""Reader for cocotb's results file"""
from pathlib import Path
from xml.etree import ElementTree

from meas.wrdata import MeasureError

OUTCOMES = {"failure": "failed", "error": "error", "skipped": "skipped"}
COUNTERS = {"failed": "failures", "error": "errors", "skipped": "skipped"}


def outcomes(path):
    """{test name: 'passed', 'failed', 'error' or 'skipped'} from a cocotb xUnit results file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no results file")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise MeasureError(f"{path}: {error}") from None
    if root.tag != "testsuites":
        raise MeasureError(f"{path}: root element is {root.tag}, not testsuites")

    result = {}
    for suite in root.findall("testsuite"):
        counts = {"tests": 0, "failures": 0, "errors": 0, "skipped": 0}
        for case in suite.findall("testcase"):
            name = case.get("name")
            if not name:
                raise MeasureError(f"{path}: a testcase has no name")
            if name in result:
                raise MeasureError(f"{path}: test {name} appears twice")
            marks = [OUTCOMES[child.tag] for child in case if child.tag in OUTCOMES]
            if len(marks) > 1:
                raise MeasureError(f"{path}: test {name} is marked {' and '.join(marks)}")
            result[name] = marks[0] if marks else "passed"
            counts["tests"] += 1
            if marks:
                counts[COUNTERS[marks[0]]] += 1

        # check the suite's own tallies against its test cases
        for key, count in counts.items():
            try:
                stated = int(suite.get(key, "0"))
            except ValueError:
                raise MeasureError(f"{path}: suite {key} is {suite.get(key)!r}") from None
            if stated != count:
                raise MeasureError(f"{path}: suite states {stated} {key}, its cases give {count}")
    return result


def failures(path, defined):
    """Failed and errored tests, once every test in defined has run and no other has."""
    result = outcomes(path)
    skipped = [name for name in defined if result.get(name, "skipped") == "skipped"]
    if skipped:
        raise MeasureError(f"{path}: {len(skipped)} of {len(defined)} tests did not run "
                           f"({', '.join(skipped)})")
    unknown = sorted(set(result) - set(defined))
    if unknown:
        raise MeasureError(f"{path}: tests {', '.join(unknown)} are not defined in the bench")
    return sum(status in ("failed", "error") for status in result.values())

"""Figures of the logic run"""

from pathlib import Path

TB = Path(__file__).resolve().parent


def pytest_terminal_summary(terminalreporter, config):
    # Count only this folder's tests, with listed misses as failures
    def here(report):
        return (config.rootpath / report.nodeid.split("::")[0]).resolve().parent == TB

    stats = terminalreporter.stats
    failures = sum(1 for kind in ("failed", "error", "xfailed")
                   for report in stats.get(kind, []) if here(report))
    tests = failures + sum(1 for report in stats.get("passed", []) if here(report))
    terminalreporter.write_line(f"tests = {tests}")
    terminalreporter.write_line(f"failures = {failures}")

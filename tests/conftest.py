"""Session hooks: spec/gaps.toml (the one list of unmet figures) at the start and the end of every
run, and the run's transistor-level budget as counts.  Nothing is skipped: long forms are make
targets (`make help`), not skipped tests."""
from somni import budget, gaps
from somni.errors import SomniError

_START = {}


def _gaps_text() -> str:
    try:
        return gaps.render()
    except SomniError as e:          # a malformed list is shown here and fails tests/test_gaps.py
        return f"error: {e}"


def pytest_report_header(config):
    return _gaps_text().splitlines()


def pytest_sessionstart(session):
    _START["budget"] = budget.mark()


LAST = "tests/test_dsm_loop.py"


def pytest_collection_modifyitems(session, config, items):
    """The tests that read the long transient run last, so the rest of the suite runs while it does
    (a clean-clone run of ba20699, in file order, waited 1115 s for it at test_dsm_loop, 35 % into
    the suite)."""
    items.sort(key=lambda i: i.nodeid.startswith(LAST))


def pytest_collection_finish(session):
    """The suite's one long transient (tests/test_dsm_loop.py: start_early) starts as soon as the
    session holds its tests, and runs beside the rest of the suite."""
    if session.config.option.collectonly:
        return
    item = next((i for i in session.items if i.nodeid.startswith(LAST)), None)
    if item is not None:
        item.module.start_early()          # the module object pytest runs (its _EARLY holds the future)


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    tr = terminalreporter
    tr.section("transistor-level budget of this run (counts, this machine's cache aside)")
    got = budget.since(_START.get("budget", 0))
    for kind in ("modulator cycles", "Monte Carlo samples", "ngspice runs", "layouts DRC-checked",
                 "layouts LVS-checked", "layouts extracted"):
        tr.write_line(f"{kind:<22} {got.pop(kind, 0)}")
    for kind, n in sorted(got.items()):
        tr.write_line(f"{kind:<22} {n}")
    n = {k: len(tr.stats.get(k, [])) for k in ("skipped", "xfailed", "xpassed")}
    tr.write_line(f"{'skipped / xfailed':<22} {n['skipped']} / {n['xfailed'] + n['xpassed']}"
                  "  (must be 0 / 0: long forms are make targets, unmet figures are in spec/gaps.toml)")
    tr.section("unmet figures (spec/gaps.toml)")
    for line in _gaps_text().splitlines():
        tr.write_line(line)


def pytest_sessionfinish(session, exitstatus):
    """A skipped or xfailed test fails the run: nothing may hide outside spec/gaps.toml."""
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    if tr is not None and exitstatus == 0 and any(tr.stats.get(k) for k in ("skipped", "xfailed", "xpassed")):
        session.exitstatus = 1

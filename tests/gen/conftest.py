"""Fixtures and the `slow` marker of the generator tests; helpers are in gentest.py."""
import pytest

from gentest import CELL_ARGS, cell_netlist, run_bxgen


@pytest.fixture(scope="session")
def built_cells(tmp_path_factory):
    """The three library cells, drawn once per session into a temporary folder."""
    out = {}
    for cell, args in CELL_ARGS.items():
        r = run_bxgen(tmp_path_factory.mktemp(cell), cell_netlist(cell), *args)
        assert r.rc == 0, r
        out[cell] = r
    return out


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs for minutes (the DR-6 generator cases)")

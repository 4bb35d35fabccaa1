import pytest

from rocksalt.primitives import mirror_n, pair_n
from rocksalt.compiler.units import make_units


@pytest.fixture(scope="session")
def unit_paths(tmp_path_factory):
    folder = tmp_path_factory.mktemp("units")
    return make_units([mirror_n().unit, pair_n().unit], folder)


@pytest.fixture(scope="session")
def drawn(unit_paths):
    cells = {}
    for make in (mirror_n, pair_n):
        cell = make()
        cells[cell.name] = cell.draw(unit_paths[cell.unit.key])
    return cells

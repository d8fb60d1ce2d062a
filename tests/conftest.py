# ----------------------------------------------------------------------------
# conftest.py    Built cells for the tests
# ----------------------------------------------------------------------------

import pytest

from severn import layout, params


@pytest.fixture(scope="session")
def cells():
    return {name: layout.build(name) for name in params.CELLS}


@pytest.fixture(scope="session")
def written(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    paths = {}
    for name, canvas in cells.items():
        paths[name] = folder / f"{name}.gds"
        canvas.write(paths[name])
    return paths

import pytest

from dowse import spec
from dowse.equations.core import first_sizes

DESIGN = "designs/capmult_m9.toml"


@pytest.fixture(scope="session")
def design():
    return spec.load(DESIGN)


@pytest.fixture(scope="session")
def core(design):
    return first_sizes(design)

import pytest

from bagrel import ladder


# the res_high_po strips at every corner and crossing, for the ladder model and its sizer
@pytest.fixture(scope="session")
def measured(tmp_path_factory):
    return ladder.strips_at_corners(tmp_path_factory.mktemp("strips"))

import pytest

from jolif import cli, kit


# one build of the design for the whole session, into the build folder that signoff judges
@pytest.fixture(scope="session")
def built():
    folder = kit.ROOT / "build"
    cli.build(kit.ROOT / "designs" / "ifsdm.toml", folder)
    return folder

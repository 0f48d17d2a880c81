import pytest

from jolif import cli, kit


@pytest.fixture(scope="session")
def built():
    out = kit.ROOT / "build"
    cli.build(kit.ROOT / "designs" / "ifsdm.toml", out)
    return out

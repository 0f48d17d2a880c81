import pytest

# a case whose figures lie below pytest's default absolute tolerance of 1e-12, or near it, compares
# them with abs=0 and runs again with the sign of its expected figure turned round, which must fail
SIGNS = pytest.mark.parametrize("sign", [1, -1], ids=["as_expected", "flipped"])

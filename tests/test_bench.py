# ==============================================================================
# test_bench.py : lines of an ngspice log that void a run
# ==============================================================================

from rakcell import bench

SINGULAR = "Warning: singular matrix:  check node xdut.a_n8539_n82002.n46"


def test_singular_matrix_recovered_by_gmin_stepping_is_excused():
    log = "\n".join([SINGULAR, "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"])
    assert bench.trouble(log) == []


def test_singular_matrix_recovered_by_source_stepping_is_excused():
    log = "\n".join([SINGULAR, "Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
                     "Note: Source stepping completed"])
    assert bench.trouble(log) == []


def test_singular_matrix_without_recovery_voids_the_run():
    assert bench.trouble("\n".join([SINGULAR, "Note: Starting dynamic gmin stepping"])) == [SINGULAR]


def test_recovery_before_the_singular_matrix_does_not_excuse_it():
    log = "\n".join(["Note: Dynamic gmin stepping completed", SINGULAR])
    assert bench.trouble(log) == [SINGULAR]


def test_an_error_is_never_excused():
    log = "\n".join(["Error: no such vector i(vdd)", SINGULAR, "Note: Dynamic gmin stepping completed"])
    assert bench.trouble(log) == ["Error: no such vector i(vdd)"]

"""Characterisation: ngspice benches for the timing views (NLDM tables); their checks are in itera_guard.verify."""


def characterize_library(build_dir, lib_dir, netlists=None, jobs=2, gds_dir=None,
                         require_extracted=False, report=None):
    """See itera_guard.char.library.characterize_library."""
    from .library import characterize_library as run
    return run(build_dir, lib_dir, netlists, jobs, gds_dir, require_extracted, report)

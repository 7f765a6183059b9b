"""The run checker of autssp.sim on ngspice logs written for these tests (tests/cases)."""
from pathlib import Path

import pytest

from autssp.sim import SimError, check_log

CASES = Path(__file__).resolve().parent / "cases"


def test_clean_log_passes():
    check_log((CASES / "ngspice_clean.log").read_text())


def test_singular_matrix_refused():
    with pytest.raises(SimError, match="singular matrix"):
        check_log((CASES / "ngspice_singular.log").read_text())


def test_singular_matrix_refused_in_any_case():
    text = (CASES / "ngspice_clean.log").read_text()
    with pytest.raises(SimError):
        check_log(text + "WARNING: Singular Matrix: check nodes xvco.bb0 and vb0#branch\n")


def test_missing_end_mark_refused():
    text = (CASES / "ngspice_clean.log").read_text().replace("autssp_run_complete", "")
    with pytest.raises(SimError, match="did not reach its end"):
        check_log(text)

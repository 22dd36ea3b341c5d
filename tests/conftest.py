import shutil

import pytest

from tarnish import extract


@pytest.fixture(autouse=True, scope="session")
def one_extraction_per_pad(tmp_path_factory):
    """magic runs once per pad in a test session; prepare's later extractions copy its output.

    Each prepare in the tests still runs netgen's compare and the back-annotation.
    """
    real = extract.extract
    done = {}

    def cached(cell, folder):
        if cell not in done:
            done[cell] = real(cell, tmp_path_factory.mktemp(f"magic_{cell}"))
        text, counts = done[cell]
        return text, dict(counts)

    extract.extract = cached
    yield
    extract.extract = real

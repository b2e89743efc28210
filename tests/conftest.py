# ============================================================================
# conftest.py  --  shared writers for the tests' input files
# ============================================================================

import numpy as np
import pytest


def write_raw(path, names, table):
    """Write real vectors as an ngspice binary rawfile, one column a vector."""
    table = np.asarray(table, dtype="<f8")
    lines = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


@pytest.fixture
def raw_writer():
    return write_raw

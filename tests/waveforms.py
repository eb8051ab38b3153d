# -----------------------------------------------------------------------------
# waveforms.py : synthetic waveforms and wrdata files for the tests
# -----------------------------------------------------------------------------

import math

import numpy as np


def sine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.sin(2 * math.pi * frequency * time + phase)


def write_wrdata(path, time, *vectors):
    columns = []
    for values in vectors:
        columns += [time, values]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")

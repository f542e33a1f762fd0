"""wrdata files for tests"""

import numpy as np


def write_wrdata(path, scale, vectors, complex_values=False):
    columns = []
    for vector in vectors:
        columns.append(scale)
        if complex_values:
            columns += [np.real(vector), np.imag(vector)]
        else:
            columns.append(vector)
    np.savetxt(path, np.column_stack(columns))

import contextlib
import io
import os
import sys

import numpy as np


def write(folder, name, t, columns):
    """A wrdata file: the time column, then one column a vector, under a header of names."""
    table = np.column_stack([t] + [np.asarray(c, float) for c in columns.values()])
    np.savetxt(os.path.join(folder, name), table, fmt='%.10e', header='time ' + ' '.join(columns), comments=' ')


def figures(module, folder):
    """What a post script prints for a run folder, as name -> number."""
    out = io.StringIO()
    argv = sys.argv
    sys.argv = [module.__name__ + '.py', folder]
    try:
        with contextlib.redirect_stdout(out):
            module.main()
    finally:
        sys.argv = argv
    fig = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(' = ')
        fig[name] = float(value)
    return fig

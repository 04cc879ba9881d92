def load(path):
    """Columns of an ngspice wrdata file by name; a short or garbled line fails the bench."""
    with open(path) as f:
        names = f.readline().split()
        cols = [[] for _ in names]
        for n, line in enumerate(f, 2):
            parts = line.split()
            if len(parts) != len(names):
                raise ValueError('%s line %d: %d columns, not %d' % (path, n, len(parts), len(names)))
            for c, p in zip(cols, parts):
                c.append(float(p))
    if len(names) < 2 or len(cols[0]) < 2:
        raise ValueError('%s holds no data' % path)
    return dict(zip(names, cols))

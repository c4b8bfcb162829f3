def write(path, columns):
    """Columns as ngspice's wrdata writes them with wr_singlescale and wr_vecnames."""
    rows = zip(*columns.values())
    path.write_text(" ".join(columns) + "\n" + "".join(" ".join(f"{v:.12e}" for v in row) + "\n" for row in rows))
    return path

# ngspice ASCII raw files for the tests of the post scripts


def write_raw(path, time, nodes, plotname="Transient Analysis"):
    """Write one transient plot with time and each node as v(node)."""
    names = list(nodes)
    lines = [
        "Title: synthetic",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names) + 1}",
        f"No. Points: {len(time)}",
        "Variables:",
        "\t0\ttime\ttime",
    ]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names, start=1)]
    lines.append("Values:")
    for point, at in enumerate(time):
        lines.append(f" {point}\t{at:.15e}")
        lines += [f"\t{nodes[name][point]:.15e}" for name in names]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")

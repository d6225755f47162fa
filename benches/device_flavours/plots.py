from pathlib import Path

import flavours
from flavours import StudyError

LIMIT = 100_000        # bytes a plot may take
CORNER_STYLES = {"tt": "-", "ss_cold": ":", "ff_hot": "--"}
PMOS_SOURCE = 0.75     # V, the source voltage the gm/Id plot shows for the PMOS


def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise StudyError("matplotlib is not installed, so the plots can't be drawn (pip install '.[study]')") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": None})
    size = Path(path).stat().st_size
    if size > LIMIT:
        raise StudyError(f"{path} takes {size} bytes, more than {LIMIT}")


def off_current(rows, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(8, 5))
    for flavour in flavours.FLAVOURS:
        for corner, style in CORNER_STYLES.items():
            points = sorted((row["l_um"], row["drain_na_per_um"]) for row in rows
                            if row["flavour"] == flavour and row["corner"] == corner)
            if not points:
                raise StudyError(f"the off-current table holds no {flavour} at {corner}")
            axes.plot(*zip(*points), style, marker="o", markersize=3, label=f"{flavour} {corner}",
                      color=f"C{list(flavours.FLAVOURS).index(flavour)}")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("L (um)")
    axes.set_ylabel("drain current per um of W (nA/um)")
    axes.set_title("Off current at Vgs = 0, Vds = 0.9 V, minimum W")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=4)
    _save(figure, path)
    pyplot.close(figure)


def gm_id(rows, path):
    pyplot = _pyplot()
    figure, panels = pyplot.subplots(1, 2, figsize=(10, 4.5), sharey=True)
    for axes, flavour, source in zip(panels, ("lv_nmos", "lv_pmos"), (0.0, PMOS_SOURCE)):
        for place, length in enumerate(flavours.GM_ID_LENGTHS):
            for corner, style in CORNER_STYLES.items():
                points = sorted((row["density_na"], row["gm_id_per_v"]) for row in rows
                                if row["flavour"] == flavour and row["corner"] == corner
                                and abs(row["l_um"] - length) < 1e-9 and abs(row["source_v"] - source) < 1e-9)
                if not points:
                    raise StudyError(f"the gm/Id table holds no {flavour} L={length} at {corner}")
                axes.plot(*zip(*points), style, color=f"C{place}", label=f"L={length:g} um {corner}")
        axes.set_xscale("log")
        axes.set_xlabel("current per square, Id / (W/L) (nA)")
        title = f"{flavour}, source at {source:g} V, well at vdd" if flavour.endswith("pmos") else f"{flavour}, Vds 0.45 V"
        axes.set_title(title)
        axes.grid(True, which="both", alpha=0.3)
    panels[0].set_ylabel("gm/Id (1/V)")
    panels[1].legend(fontsize=7)
    _save(figure, path)
    pyplot.close(figure)


def draw(tables, plots):
    """Draws the off-current and gm/Id plots under plots from the tables under tables."""
    plots = Path(plots)
    plots.mkdir(parents=True, exist_ok=True)
    _, off = flavours.read_table(Path(tables) / "off_current.csv")
    off_current(off, plots / "off_current.png")
    _, rows = flavours.read_table(Path(tables) / "gm_id.csv")
    gm_id(rows, plots / "gm_id.png")

"""PNG plots of the project: one way to lay out, save and close a figure."""

from pathlib import Path


def save(plt, figure, path, note=None, metadata=None):
    """The figure written to path and closed.

    note, when given, is the run that made the plot, in small print at its foot;
    metadata goes into the PNG's text chunks.
    """
    if note is None:
        figure.tight_layout()
    else:
        figure.text(0.01, 0.01, note, fontsize=6, color="0.4")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata=metadata)
    plt.close(figure)

# ============================================================================
# png.py  PNG writer shared by the figure generators
# ============================================================================

import os

import matplotlib.pyplot as plt


def save(figure, metadata, output, dpi):
    # Written beside the target and renamed, so a failed save leaves no PNG.
    partial = output.with_name(f".{output.name}.{os.getpid()}.part")
    try:
        figure.savefig(partial, format="png", dpi=dpi, metadata=metadata)
        os.replace(partial, output)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise
    finally:
        plt.close(figure)

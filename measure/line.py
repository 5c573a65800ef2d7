from . import MeasureError
from .wrdata import read_wrdata


def measure(folder):
    path = folder / "line.dat"
    supply, (vref,) = read_wrdata(path, 1)
    if len(supply) < 3:
        raise MeasureError(f"{path.name}: {len(supply)} points, at least 3 needed")
    return {"dv_mv": (vref.max() - vref.min()) * 1e3}

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from .corners import KitError
from .output import read_columns

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
QUANTITIES = ("ids", "gm", "gmb", "gds", "cgg", "cgsol", "cgdol", "cjd", "cjs", "sid", "vth", "vdss")
UNITS = {
    "ids": "A/um", "gm": "S/um", "gmb": "S/um", "gds": "S/um", "cgg": "F/um", "cgsol": "F/um",
    "cgdol": "F/um", "cjd": "F/um", "cjs": "F/um", "sid": "A2/Hz/um", "vth": "V", "vdss": "V",
}

# GRID (V, um)
VGS = np.linspace(0.0, 1.35, 55)
VDS = np.linspace(0.0, 1.35, 28)
VSB = np.linspace(0.0, 1.0, 11)
LENGTHS_UM = np.array([0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 2.0])
AXES = (("gate-source voltage", "V"), ("drain-source voltage", "V"), ("source-bulk voltage", "V"),
        ("length", "um"))
SEED = 1
GRID_TOLERANCE = 1e-9


def _sign(device):
    if device not in DEVICES:
        raise KitError(f"device {device!r} is not tabulated; the tables hold {', '.join(DEVICES)}")
    return 1.0 if device == "nmos" else -1.0


def vectors(device):
    cell = DEVICES[device]
    return [f"@n.xm{index + 1}.n{cell}[{quantity}]" for index in range(len(LENGTHS_UM)) for quantity in QUANTITIES]


def sweep_file(index):
    return f"vsb{index:02d}.txt"


def deck(device, corner):
    """Every length as its own device on shared nodes, one nested DC sweep per source-bulk step."""
    sign = _sign(device)
    lines = [
        f"* {device} table at {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".option seed={SEED}",
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
    ]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xm{index + 1} d g 0 b {DEVICES[device]} w=1u l={length:g}u ng=1")

    saved = " ".join(vectors(device))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save v(d) {saved}"]
    gate = f"vg 0 {sign * VGS[-1]:g} {sign * (VGS[1] - VGS[0]):.4g}"
    drain = f"vd 0 {sign * VDS[-1]:g} {sign * (VDS[1] - VDS[0]):.4g}"
    for index, vsb in enumerate(VSB):
        lines += [
            f"alter vb dc={-sign * vsb + 0.0:.3f}",
            f"dc {gate} {drain}",
            f"wrdata {sweep_file(index)} v(d) {saved}",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_sweeps(device, folder):
    """The wrdata files of one deck as an array indexed (quantity, vgs, vds, vsb, length)."""
    sign = _sign(device)
    names = ["v-sweep", "v(d)"] + vectors(device)
    gate = np.tile(VGS, len(VDS))
    drain = np.repeat(VDS, len(VGS))
    steps = []
    for index in range(len(VSB)):
        path = folder / sweep_file(index)
        if not path.is_file():
            raise KitError(f"{path}: ngspice did not write this sweep")
        columns = read_columns(path.read_text(), names, len(VGS) * len(VDS), str(path))
        if (np.max(np.abs(sign * columns[:, 0] - gate)) > GRID_TOLERANCE
                or np.max(np.abs(sign * columns[:, 1] - drain)) > GRID_TOLERANCE):
            raise KitError(f"{path}: the swept voltages are not the grid of the table")
        values = columns[:, 2:].reshape(len(VDS), len(VGS), len(LENGTHS_UM), len(QUANTITIES))
        steps.append(values.transpose(3, 1, 0, 2))
    data = np.stack(steps, axis=3)

    # PSP reports pmos current and transconductance as positive magnitudes already.
    on = data[:, -1, -1, 0, :]
    for quantity in ("ids", "gm"):
        if np.any(on[QUANTITIES.index(quantity)] <= 0):
            raise KitError(f"{folder}: {device} {quantity} is not positive at full gate and drain drive")
    return data


def _shaped(result, shape):
    result = np.reshape(result, shape)
    return float(result) if result.ndim == 0 else result


class MosTable:
    """Operating-point values of one device at one corner for one 1 um finger, in magnitudes."""

    def __init__(self, device, corner, data):
        _sign(device)
        self.device = device
        self.corner = corner
        self.data = data
        self.axes = (VGS, VDS, VSB, LENGTHS_UM)
        expected = (len(QUANTITIES),) + tuple(len(axis) for axis in self.axes)
        if data.shape != expected:
            raise KitError(f"{device} table at {corner}: shape {data.shape}, not {expected}")
        if not np.all(np.isfinite(data)):
            bad = QUANTITIES[int(np.argwhere(~np.isfinite(data))[0][0])]
            raise KitError(f"{device} table at {corner}: {bad} holds values that are not numbers")
        self._interpolators = {}

    def _point(self, vgs, vds, vsb, l_um):
        point = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb, l_um)))
        for values, axis, (name, unit) in zip(point, self.axes, AXES):
            outside = (values < axis[0] - GRID_TOLERANCE) | (values > axis[-1] + GRID_TOLERANCE) | np.isnan(values)
            if np.any(outside):
                bad = values[outside].flat[0]
                raise KitError(f"{self.device} table at {self.corner}: {name} {bad:g} {unit} is outside the grid "
                               f"({axis[0]:g} to {axis[-1]:g} {unit})")
        return np.stack([np.clip(values, axis[0], axis[-1]) for values, axis in zip(point, self.axes)], axis=-1)

    def value(self, quantity, vgs, vds, vsb, l_um):
        if quantity not in QUANTITIES:
            raise KitError(f"quantity {quantity!r} is not tabulated; the tables hold {', '.join(QUANTITIES)}")
        if quantity not in self._interpolators:
            self._interpolators[quantity] = RegularGridInterpolator(
                self.axes, self.data[QUANTITIES.index(quantity)], method="linear", bounds_error=True)
        point = self._point(vgs, vds, vsb, l_um)
        return _shaped(self._interpolators[quantity](point.reshape(-1, len(self.axes))), point.shape[:-1])

    def gm_over_id(self, vgs, vds, vsb, l_um):
        current = np.asarray(self.value("ids", vgs, vds, vsb, l_um))
        if np.any(current <= 0):
            raise KitError(f"{self.device} table at {self.corner}: no drain current, so gm/ID is undefined")
        return _shaped(np.asarray(self.value("gm", vgs, vds, vsb, l_um)) / current, current.shape)

    def on_resistance_ohm(self, vgs, vsb, l_um, w_um):
        """Triode resistance 1/gds at zero drain-source voltage of w_um drawn as 1 um fingers."""
        width = np.asarray(w_um, dtype=float)
        if np.any(width <= 0) or np.any(np.isnan(width)):
            raise KitError(f"width {w_um} um is not positive")
        conductance = np.asarray(self.value("gds", vgs, 0.0, vsb, l_um))
        if np.any(conductance <= 0):
            raise KitError(f"{self.device} table at {self.corner}: the channel does not conduct at vgs {vgs} V")
        result = 1.0 / (conductance * width)
        return _shaped(result, result.shape)

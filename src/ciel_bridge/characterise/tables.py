import hashlib
import json
from pathlib import Path

import numpy as np

from ..kit import KIT
from . import mim, mos
from .corners import Corner, KitError

FORMAT = 1
MANIFEST = "manifest.json"
AGAIN = "run `ciel-bridge characterise`"
MISMATCH_NAME = "mim_mismatch"


def mim_name(corner):
    return f"mim_{corner}"


def mos_name(device, corner):
    return f"{device}_{corner}"


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_manifest(folder):
    path = Path(folder) / MANIFEST
    if not path.is_file():
        return None
    try:
        manifest = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise KitError(f"{path}: {error}; {AGAIN}") from None
    if not isinstance(manifest, dict):
        raise KitError(f"{path} is not a table manifest; {AGAIN}")
    return manifest


def write_manifest(folder, manifest):
    path = Path(folder) / MANIFEST
    partial = path.with_suffix(".json.partial")
    partial.write_text(json.dumps(manifest, indent=1) + "\n")
    partial.replace(path)


class KitTables:
    """The tables listed in one build folder's manifest, read on first use."""

    def __init__(self, folder, manifest):
        self.folder = Path(folder)
        self.manifest = manifest
        self.corners = [Corner(**fields) for fields in manifest["corners"]]
        self._loaded = {}

    def entry(self, name):
        entry = self.manifest["tables"].get(name)
        if entry is None:
            raise KitError(f"{self.folder} holds no table {name}; {AGAIN}")
        return entry

    def _arrays(self, name):
        entry = self.entry(name)
        path = self.folder / entry["file"]
        if not path.is_file():
            raise KitError(f"{path} is missing; {AGAIN}")
        if file_digest(path) != entry["sha256"]:
            raise KitError(f"{path} does not match its manifest entry; {AGAIN}")
        with np.load(path) as arrays:
            if "format" not in arrays or int(arrays["format"]) != FORMAT:
                raise KitError(f"{path} is in an old table format; {AGAIN}")
            return {key: arrays[key] for key in arrays.files}

    def _corner_name(self, corner):
        name = getattr(corner, "name", corner)
        if name not in [known.name for known in self.corners]:
            raise KitError(f"corner {name!r} is not characterised; the tables hold "
                           f"{', '.join(known.name for known in self.corners)}")
        return name

    def mim(self, corner):
        corner_name = self._corner_name(corner)
        name = mim_name(corner_name)
        if name not in self._loaded:
            arrays = self._arrays(name)
            self._loaded[name] = mim.fit(corner_name, arrays["widths_um"], arrays["lengths_um"],
                                         arrays["capacitances_ff"])
        return self._loaded[name]

    @property
    def mim_mismatch(self):
        if MISMATCH_NAME not in self._loaded:
            arrays = self._arrays(MISMATCH_NAME)
            self._loaded[MISMATCH_NAME] = mim.fit_mismatch(int(arrays["seed"]), arrays["areas_um2"],
                                                           arrays["capacitances_ff"])
        return self._loaded[MISMATCH_NAME]

    def mos(self, device, corner):
        if device not in mos.DEVICES:
            raise KitError(f"device {device!r} is not tabulated; the tables hold {', '.join(mos.DEVICES)}")
        corner_name = self._corner_name(corner)
        name = mos_name(device, corner_name)
        if name not in self._loaded:
            self._loaded[name] = mos.MosTable(device, corner_name, self._arrays(name)["data"])
        return self._loaded[name]

    def key(self, name):
        return self.entry(name)["key"]


def load(build_dir="build/kit"):
    """The tables of an earlier characterise run; nothing is simulated."""
    folder = Path(build_dir)
    manifest = read_manifest(folder)
    if manifest is None:
        raise KitError(f"{folder} holds no kit tables; {AGAIN}")
    if manifest.get("format") != FORMAT or manifest.get("kit") != KIT:
        raise KitError(f"{folder} holds tables of an old format; {AGAIN}")

    try:
        tables = KitTables(folder, manifest)
    except (KeyError, TypeError):
        raise KitError(f"{folder / MANIFEST} is not a table manifest; {AGAIN}") from None

    names = [MISMATCH_NAME]
    for corner in tables.corners:
        names += [mim_name(corner.name)] + [mos_name(device, corner.name) for device in mos.DEVICES]
    for name in names:
        entry = manifest.get("tables", {}).get(name)
        if not isinstance(entry, dict) or not (folder / str(entry.get("file", ""))).is_file():
            raise KitError(f"{folder} lacks the table {name}; {AGAIN}")
    return tables

import shutil
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from datetime import datetime, timezone
from functools import partial
from pathlib import Path

import numpy as np

from .. import spice
from ..kit import KIT
from . import mim, mos
from .corners import KitError, read_corners
from .library import CAP_LIBRARY, MOS_LIBRARY, Models
from .tables import (FORMAT, MISMATCH_NAME, file_digest, load, mim_name, mos_name, read_manifest,
                     write_manifest)

BUILD_DIR = Path("build") / "kit"


@dataclass
class Job:
    name: str
    title: str
    detail: str
    deck: str
    files: list
    read: object
    fields: dict = field(default_factory=dict)
    key: str = ""


# READERS

def _read_sizes(folder):
    names = mim.size_names()
    path = folder / mim.OUTPUT
    if not path.is_file():
        raise KitError(f"{path}: ngspice did not write the capacitances")
    capacitance = mim.read_capacitances(path.read_text(), names, str(path))
    widths, lengths = zip(*mim.SIZES_UM)
    return {"widths_um": np.array(widths, dtype=float), "lengths_um": np.array(lengths, dtype=float),
            "capacitances_ff": capacitance}


def _read_mismatch(folder):
    path = folder / mim.OUTPUT
    if not path.is_file():
        raise KitError(f"{path}: ngspice did not write the capacitances")
    capacitance = mim.read_capacitances(path.read_text(), mim.mismatch_names(), str(path))
    return {"seed": np.array(mim.MISMATCH_SEED),
            "areas_um2": np.array([side * side for side in mim.MISMATCH_SIDES_UM], dtype=float),
            "capacitances_ff": capacitance.reshape(len(mim.MISMATCH_SIDES_UM), mim.MISMATCH_SAMPLES)}


def _read_mos(device, folder):
    return {"data": mos.read_sweeps(device, folder)}


# PLAN

def _check_level(models, library, prefix, level, corner, what):
    sections = models.sections(library)
    if f"{prefix}{level}".lower() not in sections:
        offered = sorted(name[len(prefix):] for name in sections if name.startswith(prefix))
        raise KitError(f"corner {corner.name!r}: {what} {level!r} is not in {library}, which offers "
                       f"{', '.join(offered)}")


def plan(corners, models):
    jobs = [Job(MISMATCH_NAME, "mim mismatch",
                f"{len(mim.MISMATCH_SIDES_UM)} areas of {mim.MISMATCH_SAMPLES} samples at seed {mim.MISMATCH_SEED}",
                mim.mismatch_deck(), models.files(CAP_LIBRARY, f"cap_{mim.MISMATCH_LEVEL}"), _read_mismatch,
                {"kind": "mim_mismatch"})]
    for corner in corners:
        _check_level(models, MOS_LIBRARY, "mos_", corner.process, corner, "process")
        _check_level(models, CAP_LIBRARY, "cap_", corner.cap, corner, "cap level")
        jobs.append(Job(mim_name(corner.name), f"mim at {corner.name}", f"{len(mim.SIZES_UM)} sizes",
                        mim.deck(corner), models.files(CAP_LIBRARY, f"cap_{corner.cap}"), _read_sizes,
                        {"kind": "mim", "corner": corner.name}))
        for device in mos.DEVICES:
            jobs.append(Job(mos_name(device, corner.name), f"{device} at {corner.name}",
                            f"{len(mos.VSB)} source-bulk steps, {len(mos.LENGTHS_UM)} lengths",
                            mos.deck(device, corner),
                            models.files(MOS_LIBRARY, f"mos_{corner.process}") + [models.osdi],
                            partial(_read_mos, device), {"kind": "mos", "corner": corner.name, "device": device}))
    for job in jobs:
        job.key = models.key(job.files, job.deck, FORMAT)
    return jobs


# RUN

def _run(job, folder):
    started = time.monotonic()
    run_folder = folder / "runs" / job.name
    if run_folder.exists():
        shutil.rmtree(run_folder)
    spice.run(job.deck, run_folder)
    arrays = job.read(run_folder)

    path = folder / f"{job.name}.npz"
    partial_path = folder / f"{job.name}.partial.npz"
    np.savez_compressed(partial_path, format=np.array(FORMAT), **arrays)
    partial_path.replace(path)
    seconds = time.monotonic() - started
    entry = dict(job.fields, file=path.name, key=job.key, sha256=file_digest(path),
                 made=datetime.now(timezone.utc).isoformat(timespec="seconds"), seconds=round(seconds, 1),
                 models=[str(model) for model in job.files])
    return entry, f"kit: {job.title}, {job.detail}, {seconds:.1f} s"


def _current(folder, entry, key):
    if not entry or entry.get("key") != key:
        return False
    path = folder / entry.get("file", "")
    return path.is_file() and file_digest(path) == entry.get("sha256")


def characterise(limits_path, build_dir=BUILD_DIR, progress=print, workers=2):
    """Make or refresh the MIM and MOS tables of every corner of a limits file."""
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise KitError(f"workers = {workers!r} is not a positive whole number")
    corners = read_corners(limits_path)
    jobs = plan(corners, Models())

    folder = Path(build_dir)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        old = read_manifest(folder) or {}
    except KitError:
        old = {}
    old_tables = old.get("tables", {}) if old.get("format") == FORMAT else {}
    made = {}
    pending = []
    for job in jobs:
        if _current(folder, old_tables.get(job.name), job.key):
            made[job.name] = old_tables[job.name]
        else:
            pending.append(job)

    def manifest():
        return {"format": FORMAT, "kit": KIT, "limits": str(limits_path),
                "corners": [asdict(corner) for corner in corners],
                "tables": {job.name: made[job.name] for job in jobs if job.name in made}}

    if not pending:
        write_manifest(folder, manifest())
        progress(f"kit: the {len(jobs)} tables in {folder} are current, no ngspice run")
        return load(folder)

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_run, job, folder): job for job in pending}
        try:
            for future in as_completed(futures):
                entry, line = future.result()
                made[futures[future].name] = entry
                write_manifest(folder, manifest())
                progress(line)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    progress(f"kit: {len(pending)} of {len(jobs)} tables made in {folder}, {time.monotonic() - started:.1f} s")
    return load(folder)

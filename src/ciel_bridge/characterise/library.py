import hashlib
import re
from pathlib import Path

from .. import spice
from .corners import KitError

MODELS = Path("libs.tech", "ngspice", "models")
SPICEINIT = Path("libs.tech", "ngspice", ".spiceinit")
PSP_OSDI = Path("libs.tech", "ngspice", "osdi", "psp103.osdi")
MOS_LIBRARY = "cornerMOSlv.lib"
CAP_LIBRARY = "cornerCAP.lib"

SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.I)
SECTION_END = re.compile(r"^\s*\.endl\b", re.I)
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", re.I)
LIBRARY_CALL = re.compile(r"^\s*\.lib\s+['\"]?([^'\"\s]+)['\"]?\s+(\S+)\s*$", re.I)


class Models:
    """The kit's model files as the decks read them, with their digests."""

    def __init__(self):
        try:
            kit = spice.kit_folder()
        except spice.SpiceError as error:
            raise KitError(str(error)) from None
        self.folder = kit / MODELS
        self.osdi = kit / PSP_OSDI
        self._digests = {}
        for path in (kit / SPICEINIT, self.osdi):
            self._check(path)

    def _check(self, path):
        if not path.is_file():
            raise KitError(f"the kit has no {path}")
        return path

    def sections(self, library):
        text = self._check(self.folder / library).read_text(errors="replace")
        found = {}
        current = None
        for line in text.splitlines():
            start = SECTION.match(line)
            if start and current is None:
                current = start.group(1).lower()
                found[current] = []
            elif SECTION_END.match(line):
                current = None
            elif current is not None:
                found[current].append(line)
        return found

    def require(self, library, section):
        sections = self.sections(library)
        if section.lower() not in sections:
            raise KitError(f"{library} has no section {section}; it has {', '.join(sorted(sections))}")

    def files(self, library, section):
        """The library file and every file its section includes, recursively."""
        self.require(library, section)
        found = [self.folder / library]
        self._follow(self.sections(library)[section.lower()], found)
        return found

    def _follow(self, lines, found):
        for line in lines:
            include = INCLUDE.match(line)
            call = LIBRARY_CALL.match(line)
            if include:
                path = self._check(self.folder / include.group(1))
                if path not in found:
                    found.append(path)
                    self._follow(path.read_text(errors="replace").splitlines(), found)
            elif call:
                path = self._check(self.folder / call.group(1))
                if path not in found:
                    found.append(path)
                self.require(call.group(1), call.group(2))
                self._follow(self.sections(call.group(1))[call.group(2).lower()], found)

    def digest(self, path):
        if path not in self._digests:
            self._digests[path] = hashlib.sha256(self._check(path).read_bytes()).hexdigest()
        return self._digests[path]

    def key(self, paths, deck_text, table_format):
        """sha256 over the table format, the model files and the deck."""
        sha = hashlib.sha256(f"format {table_format}\n".encode())
        for path in paths:
            sha.update(f"{path.name} {self.digest(path)}\n".encode())
        sha.update(deck_text.encode())
        return sha.hexdigest()

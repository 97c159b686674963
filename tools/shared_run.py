# Steps shared between benches
import fcntl
import hashlib
import os
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Sources that the characterisation and the model's training read
SOURCE_GLOBS = ("model/*.py", "model/*.sv", "model/*.cpp", "model/*.h", "model/*.vlt", "model/*.mk",
                "rtl/*.sv", "tools/*.py", "spice/*", "benches/lane.py")


def source_texts(root=ROOT):
    """Every source file that the shared steps read, as name and contents."""
    texts = []
    for pattern in SOURCE_GLOBS:
        for path in sorted(Path(root).glob(pattern)):
            if path.is_file():
                texts.append(path.relative_to(root).as_posix())
                texts.append(path.read_bytes())
    if not texts:
        raise RuntimeError(f"no sources under {root}")
    return texts


def without_comments(netlist):
    return "\n".join(line for line in netlist.splitlines() if not line.lstrip().startswith("*"))


def key_of(parts):
    digest = hashlib.sha256()
    for part in parts:
        digest.update(part if isinstance(part, bytes) else str(part).encode())
        digest.update(b"\0")
    return digest.hexdigest()[:16]


def once(name, parts, make, base=None):
    """Run make(folder) once for these inputs and return the folder and whether this call ran it.

    The first caller holds a lock while it runs; a later caller with the same inputs waits
    for it and takes its folder. A step that failed leaves no mark, so the next caller runs it
    again and fails on its own.
    """
    base = Path(base or ROOT / "build" / "shared")
    base.mkdir(parents=True, exist_ok=True)
    key = key_of(parts)
    folder = base / f"{name}-{key}"
    with open(base / f"{name}-{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = folder / "done"
        if done.exists():
            return folder, False
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir()
        make(folder)
        done.write_text(f"{key} {os.getpid()}\n")
        return folder, True

import hashlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = "circuits"
BENCHES = "benches"


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def combined(files):
    text = "".join(f"{name}\0{value}\n" for name, value in sorted(files.items()))
    return hashlib.sha256(text.encode()).hexdigest()


def circuit_files(root):
    folder = Path(root) / CIRCUITS
    return sorted(path for path in folder.rglob("*") if path.is_file() and not path.name.startswith("."))


def stamp(benches, root=ROOT):
    """Hash of every file in circuits/ and of the named benches, each by its path from the tree's root.

    Only names and contents go in, so the stamp is the same in any checkout, at any commit and file time.
    """
    root = Path(root)
    files = {path.relative_to(root).as_posix(): digest(path) for path in circuit_files(root)}
    if not files:
        raise FileNotFoundError(f"{root / CIRCUITS} holds no files")
    for name in benches:
        files[f"{BENCHES}/{name}"] = digest(root / BENCHES / name)
    return {"sha256": combined(files), "files": dict(sorted(files.items()))}


def stale(sources, root=ROOT):
    """What keeps a stamp from matching the tree: an empty list when the fit is current."""
    if not isinstance(sources, dict) or not isinstance(sources.get("files"), dict) or not sources["files"]:
        return ["it names no circuits and benches that it was made from"]
    recorded = sources["files"]
    if sources.get("sha256") != combined(recorded):
        return ["its hash does not match its own file list"]
    root = Path(root)
    benches = [name.split("/", 1)[1] for name in recorded if name.startswith(f"{BENCHES}/")]
    present = {path.relative_to(root).as_posix(): path for path in circuit_files(root)}
    present.update({f"{BENCHES}/{name}": root / BENCHES / name for name in benches})
    problems = []
    for name in sorted(set(recorded) | set(present)):
        if name not in recorded:
            problems.append(f"{name} is new")
        elif name not in present or not present[name].is_file():
            problems.append(f"{name} is gone")
        elif digest(present[name]) != recorded[name]:
            problems.append(f"{name} has changed")
    return problems

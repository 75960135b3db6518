"""Copies the model parameters of trim runs into tests/cases/model_params_<corner>.txt."""
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import read_params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def tree_state():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    return f"working tree on top of commit {commit}" if git("status", "--porcelain") else f"commit {commit}"


def run_params(folder):
    """The one params.txt of a trim run folder, and its corner."""
    found = sorted(Path(folder).glob("spec/trim/*/params.txt"))
    if len(found) != 1:
        raise SystemExit(f"{folder}: expected one spec/trim/CORNER/params.txt, found {len(found)}")
    return found[0], found[0].parent.name


def save(folder, state):
    source, corner = run_params(folder)
    read_params(source)
    command = f"signoff sim signoff/rebtick.toml trim --corner {corner} --out {folder}"
    target = CASES / f"model_params_{corner}.txt"
    target.write_text(f"# Written by benches/save_params.py from the run of {command} ({state})\n" + source.read_text())
    return target


def main(folders):
    if not folders:
        raise SystemExit("usage: save_params.py TRIM_RUN_FOLDER...")
    state = tree_state()
    for folder in folders:
        print(save(folder, state).relative_to(ROOT))


if __name__ == "__main__":
    main(sys.argv[1:])

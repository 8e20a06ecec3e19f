import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.parameters import load, save  # noqa: E402


def commit(name=None):
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout

    if name:
        return f"commit {git('rev-parse', '--short', name).strip()}"
    name = git("rev-parse", "--short", "HEAD").strip()
    # any tracked file that differs from the commit makes the run's tree another one
    changed = git("status", "--porcelain", "--untracked-files=no").strip()
    return f"commit {name}" + (" with changes not committed" if changed else "")


def main():
    parser = argparse.ArgumentParser(description="Copy a model bench run's parameters into the package.")
    parser.add_argument("source", help="parameters.json of the model bench run")
    parser.add_argument("target", help="model/corner_C.json")
    parser.add_argument("--commit", help="the commit that the run was made on, where it is no longer HEAD")
    options = parser.parse_args()
    parameters = load(options.source)
    note = parameters.pop("generated", None)
    if not note:
        raise ValueError(f"{options.source} does not name its generator")
    stamp = f", on the tree of {commit(options.commit)}"
    note = note.replace("; do not edit", f"{stamp}; do not edit") if "; do not edit" in note else note + stamp
    save(parameters, options.target, note=note)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"take_parameters: {error}", file=sys.stderr)
        sys.exit(1)

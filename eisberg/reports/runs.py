"""The commit that a run's figures come from, and whether two commits hold the same design."""
import re
import subprocess
import sys

from eisberg.spice.readers import MeasureError

# Documents, their generators, the tests, the p-well load table and the pending list do not change
# what a run measures, so their edits do not make another design
OUTSIDE_DESIGN = ("doc", "README.md", "tests", "eisberg/reports/datasheet.py", "eisberg/reports/crossings.py",
                  "benches/pwell-load.csv", "signoff/pending", "views/liberty")
LOCAL = " with local changes"
RUN = re.compile(r"\bon commit ([0-9a-f]{7,40})((?: with local changes)?)")


def git(arguments, folder=None):
    try:
        return subprocess.run(["git", *arguments], cwd=folder, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"git {' '.join(arguments)} could not run: {error}") from None


def design_paths(outside=OUTSIDE_DESIGN):
    """git's pathspec of every path of the project but those outside the design."""
    return ["--", ".", *(f":!{path}" for path in outside)]


def describe(folder=None):
    """The short commit of HEAD, with ' with local changes' where the design differs from it."""
    head = git(["rev-parse", "--short", "HEAD"], folder)
    if head.returncode != 0:
        raise MeasureError(f"no commit to name: {head.stderr.strip()}")
    changed = git(["diff", "--quiet", "HEAD", *design_paths()], folder)
    if changed.returncode not in (0, 1):
        raise MeasureError(f"git diff failed: {changed.stderr.strip()}")
    return head.stdout.strip() + (LOCAL if changed.returncode == 1 else "")


def same_design(first, second, folder=None):
    """True where two commits differ only outside the design."""
    result = git(["diff", "--quiet", first, second, *design_paths()], folder)
    if result.returncode not in (0, 1):
        raise MeasureError(f"cannot compare commits {first} and {second}: {result.stderr.strip()}")
    return result.returncode == 0


def commits_named(text, where):
    """Every commit that a document's run lines name, refusing a run on local changes or none at all."""
    found = RUN.findall(text)
    if not found:
        raise MeasureError(f"{where}: names no run on a commit")
    local = [commit for commit, changes in found if changes]
    if local:
        raise MeasureError(f"{where}: a run on commit {local[0]} with local changes is not a run of a commit")
    return sorted({commit for commit, _ in found})


def main():
    try:
        print(describe())
    except MeasureError as error:
        print(f"runs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The commit of the committed Liberty libraries, held to the checked-out design, and make lib's refusals."""
import argparse
import re
import sys
from pathlib import Path

from eisberg.reports import runs
from eisberg.spice.readers import MeasureError
from eisberg.views import liberty

# Reports and the libraries themselves do not change what a characterisation run measures
OUTSIDE_LIBRARIES = ("eisberg/reports", liberty.FOLDER)


def library_commit(path):
    """The commit of the runs that a library's header names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = [liberty.RUNS_LINE.match(line) for line in path.read_text().splitlines()[:8]]
    found = [match for match in found if match]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} header lines name the commit of the runs, not one")
    if found[0].group(2):
        raise MeasureError(f"{path}: runs on commit {found[0].group(1)} with local changes are not runs of a commit")
    return found[0].group(1)


def design_changes(*commits, folder=None):
    """The design files, by the libraries' rule, that differ between two commits, or between a commit and the
    working tree."""
    outside = (*runs.OUTSIDE_DESIGN, *OUTSIDE_LIBRARIES)
    changed = runs.git(["diff", "--name-only", *commits, *runs.design_paths(outside)], folder)
    if changed.returncode != 0:
        raise MeasureError(f"cannot compare commit {commits[0]}: {changed.stderr.strip()}")
    return changed.stdout.split()


def fresh_problems(paths, folder=None):
    """Every way in which the libraries are not of the checked-out design: a header that names no commit, two
    commits, a commit that is no ancestor of HEAD, or one whose design differs from the working tree's outside
    documents, tests, reports, the pending list and the libraries."""
    commits = {}
    for path in paths:
        commits.setdefault(library_commit(path), []).append(str(path))
    if len(commits) != 1:
        return [f"the libraries name {len(commits)} commits: {', '.join(sorted(commits))}"]
    commit = next(iter(commits))
    ancestor = runs.git(["merge-base", "--is-ancestor", commit, "HEAD"], folder)
    if ancestor.returncode == 1:
        return [f"the libraries' commit {commit} is no ancestor of HEAD"]
    if ancestor.returncode != 0:
        raise MeasureError(f"cannot place commit {commit}: {ancestor.stderr.strip()}")
    names = design_changes(commit, folder=folder)
    if names:
        return [f"the libraries' commit {commit} is another design: {', '.join(names[:5])}"
                + (f" and {len(names) - 5} more" if len(names) > 5 else "")]
    return []


def ready_problems(signoff_commit, folder=None):
    """Every reason why make lib may not run: local changes outside the libraries, or a sign-off run whose
    commit file names no commit, a commit with local changes or another design."""
    status = runs.git(["status", "--porcelain", "--untracked-files=no", "--", ".", f":!{liberty.FOLDER}"], folder)
    if status.returncode != 0:
        raise MeasureError(f"git status failed: {status.stderr.strip()}")
    problems = [f"a local change outside {liberty.FOLDER}: {line.strip()}" for line in status.stdout.splitlines()[:5]]
    path = Path(signoff_commit)
    if not path.is_file():
        return problems + [f"{path}: no such file; run make signoff first"]
    named = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}", named):
        return problems + [f"{path}: '{named}' is no commit of a clean tree"]
    names = design_changes(named, "HEAD", folder=folder)
    if names:
        problems.append(f"{path}: the sign-off run of commit {named} is another design: {', '.join(names[:5])}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.reports.liberty_commit", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("ready", help="refuse local changes outside the libraries and a sign-off run of another "
                        "design").add_argument("--commit-file", default="build/signoff/sram.commit")
    commands.add_parser("fresh", help="fail where the libraries of signoff/views.toml are not of this design")
    args = parser.parse_args(argv)
    try:
        if args.command == "ready":
            problems = ready_problems(args.commit_file)
        else:
            paths = liberty.library_paths()
            problems = fresh_problems(paths)
    except MeasureError as error:
        print(f"liberty commit: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"FAIL {problem}")
    if problems:
        return 1
    if args.command == "fresh":
        print(f"liberty commit: {len(paths)} libraries of the runs on commit {library_commit(paths[0])}, "
              "the checked-out design")
    else:
        print("liberty commit: a clean tree and a sign-off run of this design")
    return 0


if __name__ == "__main__":
    sys.exit(main())

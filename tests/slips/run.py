"""Apply each deliberate test bug in this folder to its own copy of the repository, run pytest there,
and print which tests catch it."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
LEFT_OUT = shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache", "*.pyc", "*.egg-info")


class RunnerError(RuntimeError):
    pass


def copy_repository(folder):
    copy = Path(folder) / "repo"
    shutil.copytree(ROOT, copy, ignore=LEFT_OUT)
    # a repository of its own, so that git apply takes the patch's paths from the copy's top
    subprocess.run(["git", "init", "-q"], cwd=copy, check=True)
    return copy


def apply(copy, patch):
    for extra in (["--check"], []):
        result = subprocess.run(["git", "apply", *extra, str(patch)], cwd=copy, capture_output=True, text=True)
        if result.returncode != 0:
            raise RunnerError(f"{patch.name} does not apply: {result.stderr.strip()}")


def failed_tests(copy):
    """Node names of the tests that fail or error in the copy."""
    report = copy.parent / "pytest.xml"
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1", PYTHONPATH=str(copy))
    probe = subprocess.run([sys.executable, "-c", "import akimbo_pipe; print(akimbo_pipe.__file__)"],
                           cwd=copy, env=environment, capture_output=True, text=True)
    if probe.returncode != 0 or not Path(probe.stdout.strip()).is_relative_to(copy):
        raise RunnerError(f"akimbo_pipe is not imported from the copy: {probe.stdout.strip() or probe.stderr.strip()}")
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--ignore=tests/slips",
                             f"--junitxml={report}", "tests"], cwd=copy, env=environment,
                            capture_output=True, text=True)
    # 0: every test passed, 1: some failed; anything else means pytest did not run them all
    if result.returncode not in (0, 1) or not report.exists():
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-15:])
        raise RunnerError(f"pytest exited {result.returncode}:\n{tail}")
    failed = set()
    for case in ElementTree.parse(report).getroot().iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            module = case.get("classname", "").split(".")[-1]
            failed.add(f"{module}::{case.get('name')}")
    return failed


def run_one(patch=None):
    with tempfile.TemporaryDirectory(prefix="slip_") as folder:
        copy = copy_repository(folder)
        if patch:
            apply(copy, patch)
        return failed_tests(copy)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", help="patches to run (file names or their numbers); all by default")
    arguments = parser.parse_args()
    patches = sorted(HERE.glob("[0-9][0-9]_*.patch"))
    if arguments.names:
        patches = [patch for patch in patches
                   if any(patch.name.startswith(name) or patch.stem == name for name in arguments.names)]
    if not patches:
        print("no patches to run", file=sys.stderr)
        return 1

    try:
        baseline = run_one()
    except RunnerError as error:
        print(f"unpatched copy: {error}", file=sys.stderr)
        return 1
    # a test that already fails can't show a slip, so it is reported and left out of every catch
    if baseline:
        print(f"unpatched copy fails {len(baseline)} tests, left out: {', '.join(sorted(baseline))}")

    status = 0
    for patch in patches:
        try:
            caught = sorted(run_one(patch) - baseline)
        except RunnerError as error:
            print(f"{patch.stem}: ERROR {error}")
            status = 1
            continue
        if caught:
            # parametrised cases of one test are named once
            tests = sorted({name.split("[")[0] for name in caught})
            print(f"{patch.stem}: caught by {', '.join(tests)}")
        else:
            print(f"{patch.stem}: missed")
    return status


if __name__ == "__main__":
    sys.exit(main())

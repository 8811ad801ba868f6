#!/usr/bin/env python3
"""KLayout layout build with its own temporary folder."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

# Python errors, KLayout's own ERROR lines and tracebacks. The kit's PCell library prints a
# lost module as a FileNotFoundError and goes on, so the exit code alone can't be trusted.
PROBLEM = re.compile(r"Traceback|\b\w*(Error|Exception)\b|\bERROR\b")


def problems(output):
    """Lines of a KLayout run that report an error."""
    return [line.strip() for line in output.splitlines() if PROBLEM.search(line)]


def build(script, gds, defines=(), tmp_root="build/tmp", klayout="klayout"):
    """Run one layout script and return its output, raising when it fails or writes no GDS."""
    gds = pathlib.Path(gds)

    # remove the old GDS so that a run that writes nothing can't leave it in place
    if gds.exists():
        gds.unlink()

    # give the run a temporary folder of its own, because the kit's PCell library writes
    # its preprocessed modules there under fixed names
    pathlib.Path(tmp_root).mkdir(parents=True, exist_ok=True)
    scratch = tempfile.mkdtemp(prefix="klayout-", dir=tmp_root)
    environment = dict(os.environ, TMPDIR=os.path.abspath(scratch), TMP=os.path.abspath(scratch),
                       TEMP=os.path.abspath(scratch))
    if "PDK_ROOT" in os.environ:
        environment.setdefault("KLAYOUT_PATH", os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                                                             "klayout"))

    # run the script
    command = [klayout, "-zz", "-r", str(script)]
    for define in defines:
        command += ["-rd", define]
    try:
        done = subprocess.run(command, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise RuntimeError(f"cannot run {klayout}: {error}") from error
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    output = done.stdout + done.stderr

    # refuse an error, a failed exit or a missing GDS
    found = problems(output)
    if done.returncode != 0:
        raise RuntimeError(f"{script}: KLayout exited with {done.returncode}\n{output}")
    if found:
        raise RuntimeError(f"{script}: KLayout reported an error: {found[0]}\n{output}")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise RuntimeError(f"{script}: no GDS written at {gds}\n{output}")
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("script")
    parser.add_argument("gds", help="the GDS that the script must write")
    parser.add_argument("-rd", dest="defines", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--tmp-root", default="build/tmp")
    arguments = parser.parse_args()
    print(f"drawing {arguments.gds} with {arguments.script}")
    try:
        output = build(arguments.script, arguments.gds, arguments.defines, arguments.tmp_root)
    except RuntimeError as error:
        print(f"layout build failed: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())

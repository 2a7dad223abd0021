"""Report generators (doc/reports/*.rst), and what they share."""


def list_table(header, rows) -> list[str]:
    """An rST list-table with one header row, as lines (a blank line after it)."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + list(rows):
        for c, cell in enumerate(row):
            out.append(("   * - " if c == 0 else "     - ") + str(cell))
    return out + [""]


def write_report(out_rst, text: str, error=None) -> str:
    """Write a report's text whole or not at all (kimcoil.write_text); an OSError becomes `error`
    (default KimcoilError) naming the file. Returns the text."""
    from .. import KimcoilError, write_text

    try:
        write_text(out_rst, text)
    except OSError as err:
        raise (error or KimcoilError)(f"{out_rst}: cannot write the report: {err}") from None
    return text


def ngspice_version() -> str:
    """'ngspice-NN' as `ngspice -v` prints it; a failed run or no version line is a KimcoilError."""
    import subprocess

    from .. import KimcoilError

    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired) as e:
        raise KimcoilError(f"ngspice -v: {e}") from None
    for line in out.splitlines():
        if "ngspice-" in line:
            return line.strip(" *").split(":")[0].strip()
    raise KimcoilError(f"ngspice -v printed no version line: {out[:200]!r}")


def post_figures(path, names, error):
    """{figure: value} of a post script's output file path (lines "name = number"), the figures
    `names`, each finite; an unreadable file, an unread line, a missing or non-finite figure is
    error(message) naming the file."""
    import math
    import re

    try:
        text = path.read_text()
    except OSError as e:
        raise error(f"{path}: the post script's output: {e}") from None
    figs = {}
    for line in text.splitlines():
        m = re.fullmatch(r"(\w+) = ([-+0-9.eE]+|nan|inf)", line.strip())
        if not m:
            raise error(f"{path}: cannot read {line!r}")
        figs[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in figs]
    if missing:
        raise error(f"{path}: no figure {', '.join(missing)}")
    bad = [n for n in names if not math.isfinite(figs[n])]
    if bad:
        raise error(f"{path}: figure {', '.join(bad)} is not a number")
    return {n: figs[n] for n in names}


# --- reports kept with a record of their runs (doc/reports/NAME.rst and doc/reports/NAME/runs.json) -----

RUNS = "runs.json"


def read_record(path, what, command, error):
    """The JSON record at path; missing ("PATH: WHAT is missing: run COMMAND") or not JSON is
    error(message)."""
    import json
    from pathlib import Path

    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: {what} is missing: run {command}") from None
    except (OSError, json.JSONDecodeError) as e:
        raise error(f"{path}: not JSON: {e}") from None


def recorded_report(out_rst, mode, make, load, render, error, command, check=None):
    """A report written from a record of its runs, beside it as OUT_STEM/runs.json. mode "run":
    rec = make(), rendered before anything is written (a record it can't render is not kept), then
    the record and the report; mode "record": rec = load(path), check(rec, path) when given, render.
    A record that lacks what render reads is error(message) naming it. Returns the text."""
    import json
    from pathlib import Path

    from .. import write_text

    out_rst = Path(out_rst)
    rec_path = out_rst.parent / out_rst.stem / RUNS

    def rendered(rec):
        try:
            return render(rec)
        except (KeyError, TypeError, IndexError, ValueError) as e:
            raise error(f"{rec_path}: the record lacks {e}: regenerate with {command}") from None

    if mode == "run":
        rec = make()
        text = rendered(rec)
        write_text(rec_path, json.dumps(rec, indent=1) + "\n")
    elif mode == "record":
        rec = load(rec_path)
        if check is not None:
            check(rec, rec_path)
        text = rendered(rec)
    else:
        raise error(f"mode {mode!r} is neither 'run' nor 'record'")
    return write_report(out_rst, text, error)


def report_main(argv, who, build):
    """The command line [--record] OUT.rst of a recorded report: build(out, mode, log); a
    KimcoilError is printed as "who: reason" and exits 1, a wrong argument list exits 2."""
    import sys

    from .. import KimcoilError

    argv = list(argv)
    mode = "run"
    if "--record" in argv:
        argv.remove("--record")
        mode = "record"
    if len(argv) != 1 or argv[0].startswith("-"):
        print(f"usage: python -m {who} [--record] doc/reports/NAME.rst", file=sys.stderr)
        return 2
    try:
        build(argv[0], mode, log=lambda *a: print(f"{who}:", *a, file=sys.stderr))
    except KimcoilError as e:
        print(f"{who}: {e}", file=sys.stderr)
        return 1
    return 0


def sim_line(stdout, bench, label, error):
    """{figure: text} of `signoff sim`'s line 'BENCH LABEL: a=1, b=2, ... [and N more]': none or two
    such lines, or a pair that is not name=value, is error(message) quoting the line."""
    import re

    lines = [line for line in stdout.splitlines() if line.startswith(f"{bench} {label}: ")]
    if len(lines) != 1:
        raise error(f"signoff sim: expected one line '{bench} {label}: ...', found {len(lines)}")
    body = re.sub(r" and \d+ more$", "", lines[0].split(": ", 1)[1])
    out = {}
    for pair in body.split(", "):
        m = re.fullmatch(r"([a-z0-9_]+)=(.+)", pair.strip())
        if not m:
            raise error(f"signoff sim, {bench} {label}: cannot read {pair!r} (a failed run?): {lines[0][:400]}")
        out[m.group(1)] = m.group(2)
    return out


def run_kit_deck(run_dir, files: dict, who, error, timeout=1800) -> str:
    """`ngspice -b deck.sp` in run_dir (made fresh) with the kit's .spiceinit (its OSDI models) and one
    thread; files {name: text} are written there first (deck.sp among them). Returns ngspice's output,
    also kept as ngspice.log. No PDK_ROOT, no kit .spiceinit, a failed start, a time-out, a non-zero
    exit, or an error, fatal or singular-matrix line is error(message) naming the deck."""
    import os
    import shutil
    import subprocess
    from pathlib import Path

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error(f"PDK_ROOT is not set: {who} runs the kit's models (ihp-sg13g2)")
    init = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise error(f"{init}: the kit's .spiceinit (its OSDI models) is missing")
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / ".spiceinit").write_text(init.read_text() + f"\n* {who}: one thread a run\nset num_threads=1\n")
    for name, text in files.items():
        (run_dir / name).write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    try:
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=env, capture_output=True, text=True,
                           errors="replace", timeout=timeout, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise error(f"{run_dir}/deck.sp: ngspice: {e}") from None
    out = p.stdout + p.stderr
    (run_dir / "ngspice.log").write_text(out)
    bad = [ln for ln in out.splitlines() if ln.lower().lstrip().startswith(("error", "fatal")) or "singular" in ln.lower()]
    if p.returncode != 0 or bad:
        raise error(f"{run_dir}/deck.sp: ngspice failed (exit {p.returncode}): {' | '.join(bad)[:400] or out[-400:]}")
    return out

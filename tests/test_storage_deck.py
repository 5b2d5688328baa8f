import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
DECK = "benches/leakage.sp"
TIMEOUT_S = 600
INCLUDE = re.compile(r"^\s*\.include\s+[\"']?([^\"'\s]+)", re.IGNORECASE | re.MULTILINE)
GENERATED = ("netlists/", "build/")


def deck_files(root, deck):
    """The deck and every file of the checkout that it includes, directly or not."""
    found = []
    pending = [deck]
    while pending:
        name = pending.pop(0)
        if name in found or Path(name).is_absolute():
            continue
        path = root / name
        assert path.is_file(), f"{name}, included by the leakage deck, is missing (run make build)"
        found.append(name)
        pending += INCLUDE.findall(path.read_text())
    return found


def copy_checkout(target):
    # Untracked files are copied too, so the copy matches the working tree.
    listed = subprocess.run(
        ["git", "ls-files", "--cached", "--others", "--exclude-standard"],
        cwd=REPO, capture_output=True, text=True, check=True, timeout=60,
    ).stdout.splitlines()
    needed = [name for name in deck_files(REPO, DECK) if name.startswith(GENERATED)]
    for name in sorted(set(listed) | set(needed)):
        source = REPO / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    return target


def strip_initial_conditions(root):
    stripped = 0
    for name in deck_files(root, DECK):
        kept = []
        dropping = False
        for line in (root / name).read_text().splitlines(keepends=True):
            words = line.split()
            if words and words[0].lower() == ".ic":
                dropping = True
                stripped += 1
                continue
            if dropping and line.startswith("+"):
                continue
            dropping = False
            kept.append(line)
        (root / name).write_text("".join(kept))
    return stripped


def start_leakage(root):
    # One core per run, so the two copies can run side by side.
    return subprocess.Popen(
        ["signoff", "sim", "signoff/wakram.toml", "leakage", "--corner", "tt", "-j", "1"],
        cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
        text=True, start_new_session=True,
    )


def finish(process):
    try:
        output, _ = process.communicate(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise AssertionError(f"signoff sim did not finish in {TIMEOUT_S} s") from None
    return output


def test_leakage_deck_without_initial_conditions_gives_no_figure(tmp_path):
    plain = copy_checkout(tmp_path / "plain")
    bare = copy_checkout(tmp_path / "bare")
    assert strip_initial_conditions(bare) > 0
    for name in deck_files(bare, DECK):
        assert not re.search(r"^\s*\.ic\b", (bare / name).read_text(), re.IGNORECASE | re.MULTILINE)

    runs = [start_leakage(plain), start_leakage(bare)]
    try:
        plain_output, bare_output = [finish(run) for run in runs]
    finally:
        for run in runs:
            if run.poll() is None:
                os.killpg(run.pid, signal.SIGKILL)
                run.communicate()

    assert re.search(r"\barray_ua=[-+.0-9eE]+", plain_output), plain_output
    assert "array_ua" not in bare_output, bare_output
    assert "gave no value" in bare_output, bare_output

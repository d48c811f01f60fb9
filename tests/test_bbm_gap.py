import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "out_to_new_input_50f.patch"


def project_copy(target):
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target / name)
    shutil.copytree(ROOT / "build", target / "build", ignore=shutil.ignore_patterns("signoff", "work", "demo", "r3"), dirs_exist_ok=True)
    return target


def start_gap(folder):
    print(f"simulating bbm at tt in {folder}", flush=True)
    return subprocess.Popen(["signoff", "sim", "signoff/velsel.toml", "bbm", "--corner", "tt", "--samples", "0",
                             "--out", "build/r3", "-j", "1"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish_gap(process):
    output = process.communicate()[0]
    found = re.search(r"^bbm tt: .*gap_ns=(-?[\d.eE+-]+)", output, re.M)
    assert found, f"no gap in the output of signoff sim:\n{output}"
    return float(found[1])


def test_gap_ignores_capacitance_from_out_to_the_new_input(tmp_path):
    plain = project_copy(tmp_path / "plain")
    loaded = project_copy(tmp_path / "loaded")
    subprocess.run(["patch", "-p1", "-s", "-i", str(CASE)], cwd=loaded, check=True)
    assert "cextra out in4 50f" in (loaded / "benches" / "bbm.py").read_text()

    runs = [start_gap(plain), start_gap(loaded)]
    gap_plain, gap_loaded = (finish_gap(run) for run in runs)
    print(f"gap {gap_plain:.3f} ns plain, {gap_loaded:.3f} ns with 50 fF from out to in4")
    assert gap_plain > 0
    assert abs(gap_loaded - gap_plain) < 0.5

import shutil
import subprocess


def figures_of(tmp_path, name, lines, printed):
    """Runs a testbench deck in ngspice and returns the figures it prints."""
    if shutil.which("ngspice") is None:
        raise AssertionError("ngspice is not installed")
    path = tmp_path / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        label, equals, value = line.partition(" = ")
        if equals and label.strip() in printed:
            figures[label.strip()] = float(value)
    assert set(figures) == set(printed), done.stdout
    return figures

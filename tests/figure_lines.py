import subprocess


def run_figures(command, cwd, env=None):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, env=env)
    figures = {}
    if result.returncode == 0:
        for line in result.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            assert equals, f"unexpected output line '{line}'"
            figures[name] = float(value)
    return result, figures

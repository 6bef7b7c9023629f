import os
import re
import subprocess

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def jittered_grid(stop, step, seed):
    """Uneven time points from 0 to stop, as a simulator's variable step gives them."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def figures_of(result):
    """Figures a post script printed, after checking that it passed and printed nothing else."""
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(FIGURE.match(line) for line in lines), result.stdout
    return {name: float(value) for name, value in (FIGURE.match(line).groups() for line in lines)}


def noise_deck_dr_db(deck, folder):
    """dr_db that a composed noise deck prints when ngspice runs it in folder."""
    init = folder / ".spiceinit"  # one thread: ngspice takes two unless told
    init.write_text((init.read_text() if init.exists() else "") + "\nset num_threads=1\n")
    noise = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                           timeout=300, env=dict(os.environ, HOME=str(folder)))
    return float(re.search(r"^dr_db = (\S+)$", noise.stdout, re.M).group(1))

import re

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

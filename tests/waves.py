import numpy as np


def square(time, rises, width, high=1.2, edge=20e-12):
    """A pulse train that rises at each time in rises and falls width later, with linear edges."""
    level = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        level += high * (up - down)
    return level

import re
from collections import namedtuple
from numbers import Integral

SEGMENTS = 4
CODES = range(1, 1 << SEGMENTS)
PAIR = re.compile(r"(\d+)/(\d+)")


class DriveCodeError(ValueError):
    """A driver code pair that txout can't take."""


class DriveCode(namedtuple("DriveCode", "up down")):
    """The segments enabled in txout's pull-up and in its pull-down, written up/down (10/9)."""

    __slots__ = ()

    def __new__(cls, up, down):
        for name, value in (("up", up), ("down", down)):
            if isinstance(value, bool) or not isinstance(value, Integral) or value not in CODES:
                raise DriveCodeError(f"{name} code {value!r} is not a whole number 1 to {CODES[-1]}")
        return super().__new__(cls, int(up), int(down))

    @classmethod
    def parse(cls, text):
        match = PAIR.fullmatch(str(text).strip())
        if match is None:
            raise DriveCodeError(f"a driver code is written up/down, got {text!r}")
        return cls(int(match[1]), int(match[2]))

    def __str__(self):
        return f"{self.up}/{self.down}"

    def bits(self):
        """Levels of up0..up3 then dn0..dn3."""
        return [self.up >> k & 1 for k in range(SEGMENTS)] + [self.down >> k & 1 for k in range(SEGMENTS)]

    def nets(self, high="txhi", low="txlo"):
        """Tie nets for txout's up0..up3 dn0..dn3 pins."""
        return " ".join(high if bit else low for bit in self.bits())


def pins():
    return [f"up{k}" for k in range(SEGMENTS)] + [f"dn{k}" for k in range(SEGMENTS)]


def tie_nets(code, high="txhi", low="txlo"):
    """Tie nets of txout's up0..up3 dn0..dn3 pins for a DriveCode."""
    if not isinstance(code, DriveCode):
        raise DriveCodeError(f"a driver code pair (up, down) is needed, got {code!r}")
    return code.nets(high, low)

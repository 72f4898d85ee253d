"""Stage currents over the reference current, as a bench's post step takes them: 'cg=12.5,boost=24'."""

from __future__ import annotations

import math


def parse(text: str | None, stages, every: bool = False) -> dict[str, float]:
    """{stage: ratio} from 'STAGE=RATIO,...': each stage one of stages, once, its ratio positive;
    with every=True all of them. Raises ValueError with the reason."""
    found: dict[str, float] = {}
    for part in filter(None, (text or "").replace(" ", "").split(",")):
        name, equals, value = part.partition("=")
        if not equals or name not in stages or name in found:
            raise ValueError(f"--ratios: '{part}' is not STAGE=RATIO with STAGE one of {', '.join(stages)}, once each")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"--ratios: '{value}' is not a number") from None
        if not (math.isfinite(found[name]) and found[name] > 0):
            raise ValueError(f"--ratios: the ratio of {name} must be positive")
    if every and set(found) != set(stages):
        raise ValueError(f"--ratios: give all of {', '.join(stages)}")
    return found

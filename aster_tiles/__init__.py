"""aster-tiles: SKY130 layout primitives and analog blocks."""

from aster_tiles.params import DiffPair, GuardRing, Mirror, ParamError

__all__ = ["DiffPair", "GuardRing", "Mirror", "ParamError"]

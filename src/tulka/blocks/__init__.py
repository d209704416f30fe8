# ==============================================================================
# __init__.py  blocks composed of sized devices
# ==============================================================================

from .ota import BLOCKS, Block, BoosterN, BoosterP, Cmfb, Ota, OtaCore, load

__all__ = ["BLOCKS", "Block", "BoosterN", "BoosterP", "Cmfb", "Ota", "OtaCore", "load"]

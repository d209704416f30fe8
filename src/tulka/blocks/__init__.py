# ==============================================================================
# __init__.py  blocks composed of sized devices
# ==============================================================================

from .ota import BLOCKS, Block, Ota, load

__all__ = ["BLOCKS", "Block", "Ota", "load"]

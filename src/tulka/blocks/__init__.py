# ==============================================================================
# __init__.py  blocks composed of sized devices
# ==============================================================================

from .booster import BoosterN, BoosterP
from .cmfb import Cmfb
from .compose import Composed, Instance
from .network import Driver, Integrator, Network, load_network
from .ota import BLOCKS, DRAWN, Ota, OtaCore, load, merged_ota
from . import supply

__all__ = ["BLOCKS", "DRAWN", "BoosterN", "BoosterP", "Cmfb", "Composed", "Driver", "Instance", "Integrator",
           "Network", "Ota", "OtaCore", "load", "load_network",
           "merged_ota"]

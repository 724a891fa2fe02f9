from .common import LayoutError
from .mim import gilcap_mim_unit
from .switch import gilcap_switch

__all__ = ["LayoutError", "gilcap_mim_unit", "gilcap_switch"]

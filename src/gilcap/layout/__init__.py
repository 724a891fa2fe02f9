from .cap_array import gilcap_cap_array
from .common import LayoutError
from .diffpair import gilcap_diffpair
from .driver import gilcap_driver
from .guard_ring import gilcap_guard_ring
from .mim import gilcap_mim_unit
from .mirror import gilcap_mirror
from .switch import gilcap_switch

__all__ = ["LayoutError", "gilcap_cap_array", "gilcap_diffpair", "gilcap_driver", "gilcap_guard_ring", "gilcap_mim_unit",
           "gilcap_mirror", "gilcap_switch"]

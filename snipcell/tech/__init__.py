from .sg13g2 import KIT, Tech, TechError
from . import sg13g2

KITS = {KIT: sg13g2.load}


def load(kit=KIT, pdk_root=None):
    if kit not in KITS:
        raise TechError(f"no technology module for the kit '{kit}'; snipcell knows {', '.join(sorted(KITS))}")
    return KITS[kit](kit, pdk_root)

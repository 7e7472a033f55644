"""Our own SKY130 PDK object for gdsfactory: a LayerMap from tech/layers.yaml and route
cross-sections for li1, met1 and poly (widths from the rules).

The environment names the kit in PDK (tech.pdk_root reads it), and gdsfactory's settings read
the same variable as the name of a Python module to import: PDK is hidden while gdsfactory is
imported and put back afterwards (for tech and for the worker processes), and our own Pdk is
activated before anything is drawn.
"""
from __future__ import annotations

import os
from functools import lru_cache

from .tech import LAYER, rules


@lru_cache(maxsize=1)
def activate():
    kit = os.environ.pop("PDK", None)   # gdsfactory reads PDK as a module name; ours is built here
    try:
        import gdsfactory as gf
        from gdsfactory.technology import LayerMap
    finally:
        if kit is not None:
            os.environ["PDK"] = kit

    attrs = {name.upper(): tuple(v) for name, v in vars(LAYER).items()}
    Sky130Layers = type("Sky130Layers", (LayerMap,), {"__annotations__": {k: "Layer" for k in attrs}, **attrs})
    xs = {
        "li1": gf.cross_section.cross_section(width=rules.li.width, layer=tuple(LAYER.li1)),
        "met1": gf.cross_section.cross_section(width=rules.met1.width, layer=tuple(LAYER.met1)),
        "poly": gf.cross_section.cross_section(width=rules.poly.width, layer=tuple(LAYER.poly)),
    }
    pdk = gf.Pdk(name="tos_sky130", layers=Sky130Layers, cross_sections=xs)
    pdk.activate()
    return pdk

# Primitives the compiler can place

import importlib
from dataclasses import dataclass


@dataclass(frozen=True)
class Primitive:
    module: str
    make: object
    devices: tuple
    extra: tuple = ()

    def generator(self):
        return importlib.import_module(f"verdrop.primitives.{self.module}")


def _pass(module, name, unit, count, extra):
    return module.PassSpec(name, count, unit.w, unit.l)


def _mirror(module, name, unit, count, extra):
    return module.MirrorSpec(name, unit.device, unit.w, unit.l, count)


def _pair(module, name, unit, count, extra):
    return module.PairSpec(name, unit.device, unit.w, unit.l, count)


def _ladder(module, name, unit, count, extra):
    taps = tuple(tuple(tap) for tap in extra.get("taps", []))
    return module.LadderSpec(name, unit.l, unit.w, count, taps)


def _device(module, name, unit, count, extra):
    return module.DeviceSpec(name, unit.device, unit.w, unit.l, count)


def _cap(module, name, unit, count, extra):
    return module.CapSpec(name, count, unit.w, extra.get("columns", 1))


PRIMITIVES = {
    "pass": Primitive("passarray", _pass, ("nfet_03v3_nvt",)),
    "mirror": Primitive("mirror", _mirror, ("nfet_01v8_lvt", "pfet_01v8_lvt", "pfet_01v8")),
    "pair": Primitive("pair", _pair, ("nfet_01v8_lvt", "pfet_01v8_lvt")),
    "ladder": Primitive("ladder", _ladder, ("res_xhigh_po",), ("taps",)),
    "device": Primitive("device", _device, ("nfet_01v8_lvt", "nfet_01v8", "pfet_01v8_lvt", "pfet_01v8")),
    "cap": Primitive("mimcap", _cap, ("cap_mim_m3_1",), ("columns",)),
}


def spec_of(group, name):
    """The generator's spec of a group, under the given cell name."""
    primitive = PRIMITIVES[group.primitive]
    if group.unit.device not in primitive.devices:
        raise ValueError(f"unit {group.unit.name} is a {group.unit.device}, "
                         f"primitive {group.primitive} takes {', '.join(primitive.devices)}")
    module = primitive.generator()
    spec = primitive.make(module, name, group.unit, group.count, group.extra)
    spec.check()
    return module, spec

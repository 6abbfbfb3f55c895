# SPICE from a placement

from .placement import PlacementError


def _value(number):
    return f"{number:.6g}u"


def device_line(name, device, nets):
    """One kit device, sizes in um.

    A multiplier is refused, because ngspice can drop m= on a subcircuit
    without a word. Repeated units are written as repeated instances.
    """
    if "m" in device.params:
        raise PlacementError(f"device {name} carries a multiplier m={device.params['m']}")
    params = " ".join(f"{key}={_value(value) if key in ('w', 'l') else value}"
                      for key, value in device.params.items())
    return f"X{name} {' '.join(nets)} {device.model} {params}".rstrip()


def netlist(placement):
    """A subcircuit of the placement, written from the tiles' fragments only."""
    placement.check()
    lines = [f"* {placement.name}: written by doltile.netlister from its placement",
             f".subckt {placement.name} {' '.join(placement.ports)}"]
    for tile in placement.tiles:
        fragment = tile.primitive.fragment()
        for device in fragment.devices:
            nets = []
            for net in device.nets:
                if net in fragment.ports:
                    nets.append(tile.nets[net])
                else:
                    nets.append(f"{tile.name}_{net}")
            lines.append(device_line(f"{tile.name}_{device.name}", device, nets))
    lines.append(f".ends {placement.name}")
    return "\n".join(lines) + "\n"

"""Layout primitives. Each returns a Drawn: the cell, its ports and a record of the device."""

from dataclasses import dataclass, field

import klayout.db as db


@dataclass
class Drawn:
    cell: db.Cell
    ports: dict = field(default_factory=dict)   # net -> (metal, box)
    device: dict = field(default_factory=dict)

    def port(self, name, trans=db.Trans()):
        metal, box = self.ports[name]
        return metal, box.transformed(trans)

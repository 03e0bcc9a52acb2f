from dataclasses import dataclass, field

SPARE = "spare"


def cell_name(macro, cell):
    """Name in the GDS and the netlist of CELL of MACRO, a primitive or a kit
    PCell variant: unique to the macro, so that macros of different specs
    share one layout and one netlist."""
    return f"{macro}_{cell}"


def drain_net(owner):
    """The drain net of a segment's units; the spare's drain is tied to VSS."""
    return "VSS" if owner == SPARE else f"seg{owner}"


@dataclass(frozen=True)
class Instance:
    """One placed primitive; x and y are the cell origin in um, nets by port."""
    name: str
    cell: str
    x: float
    y: float
    nets: tuple

    @property
    def net_map(self):
        return dict(self.nets)


@dataclass
class Design:
    """The macro as the tiler placed it, shared by the GDS writer and the netlister.

    Core positions are (row, column) with row 0 at the bottom. The grid of
    placed cells is the core with one ring of dummies round it, so core
    position (r, c) is grid position (r + 1, c + 1).
    """
    name: str
    spec: object
    sizing: dict
    weights: tuple
    rows: int
    columns: int
    assignment: dict
    pitch: tuple = (0.0, 0.0)
    origin: tuple = (0.0, 0.0)
    instances: list = field(default_factory=list)
    ports: tuple = ()
    rings: tuple = ()
    outline: object = None

    def segment_positions(self, segment):
        return sorted(position for position, owner in self.assignment.items()
                      if owner == segment)

    @property
    def unary(self):
        """Indices of the thermometer segments."""
        return list(range(2 ** self.spec.unary_msbs - 1))

    def grid_centre(self, row, column):
        """Centre in um of grid position (row, column)."""
        return (self.origin[0] + (column + 0.5) * self.pitch[0],
                self.origin[1] + (row + 0.5) * self.pitch[1])

    def core_centre(self):
        return self.grid_centre(self.rows / 2 + 0.5, self.columns / 2 + 0.5)

    def ring_positions(self):
        """Grid positions of the dummy ring."""
        rows, columns = self.rows + 2, self.columns + 2
        return [(row, column) for row in range(rows) for column in range(columns)
                if row in (0, rows - 1) or column in (0, columns - 1)]

    def cell_name(self, cell):
        """Name of the primitive CELL in this macro's GDS and netlist."""
        return cell_name(self.name, cell)

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise KeyError(name)

from dataclasses import dataclass

GUARD_S = 10e-9      # signal symbol boundary after the P0 clock edge
READ_SHARE = 0.25    # bins are read a quarter of the way into P0
# The clock buffer's input edge is what a preceding clock-tree stage gives it. The 1 ns edge of
# the first benches held the buffer in its high-gain region and cost up to a fifth of a channel
# run's Newton iterations.
EDGE_S = 0.2e-9      # clock rise and fall at the clock buffer's input


@dataclass(frozen=True)
class Length:
    points: int

    def __post_init__(self):
        if self.points not in (8, 16):
            raise ValueError(f"unsupported length {self.points}")

    @property
    def piece_s(self) -> float:
        return 50e-9 if self.points == 8 else 100e-9

    @property
    def prefix_pieces(self) -> int:
        return self.points // 4

    @property
    def symbol_pieces(self) -> int:
        return self.points + self.prefix_pieces

    @property
    def symbol_s(self) -> float:
        return self.symbol_pieces * self.piece_s

    @property
    def useful_s(self) -> float:
        return self.points * self.piece_s

    @property
    def prefix_s(self) -> float:
        return self.prefix_pieces * self.piece_s

    @property
    def len16(self) -> int:
        return int(self.points == 16)

    def piece_start(self, p0_edge_s: float, symbol: int, piece: int) -> float:
        """Clock-defined start of useful piece `piece` of `symbol`."""
        return p0_edge_s + symbol * self.symbol_s + (self.prefix_pieces + piece) * self.piece_s

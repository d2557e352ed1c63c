from dataclasses import dataclass

WORDS = 16
BITS = 16
CHECKERBOARD = (0xAAAA, 0x5555)


@dataclass(frozen=True)
class Access:
    write: bool
    address: int
    data: int  # written data, or the data a read must return


def checkerboard(address: int) -> int:
    return CHECKERBOARD[address % 2]


def inverse(word: int) -> int:
    return ~word & ((1 << BITS) - 1)


def march() -> list[Access]:
    """Checkerboard up, read and write its inverse up, read down: 64 accesses, 512 bits read."""
    accesses = [Access(True, a, checkerboard(a)) for a in range(WORDS)]
    for a in range(WORDS):
        accesses.append(Access(False, a, checkerboard(a)))
        accesses.append(Access(True, a, inverse(checkerboard(a))))
    accesses += [Access(False, a, inverse(checkerboard(a))) for a in reversed(range(WORDS))]
    return accesses


def read_access() -> list[Access]:
    """Two checkerboard words, then two solid words, each pair at addresses that differ in every bit.

    Every read after the first moves Q, and the first read of each pair follows a write. A solid
    word has every falling read line beside one that stays high in the next column.
    """
    return [
        Access(True, 0x5, 0x5555),
        Access(True, 0xA, 0xAAAA),
        Access(False, 0x5, 0x5555),
        Access(False, 0xA, 0xAAAA),
        Access(False, 0x5, 0x5555),
        Access(True, 0x3, 0x0000),
        Access(True, 0xC, 0xFFFF),
        Access(False, 0x3, 0x0000),
        Access(False, 0xC, 0xFFFF),
        Access(False, 0x3, 0x0000),
    ]


def power() -> list[Access]:
    """Write and read alternating on one word, the written data alternating between both checkerboards."""
    accesses = []
    for k in range(10):
        word = CHECKERBOARD[(k // 2) % 2]
        accesses.append(Access(k % 2 == 0, 0x3, word))
    return accesses


def mode_change() -> list[Access]:
    """Every word written in fast mode, then read in slow mode and again in fast mode."""
    accesses = [Access(True, a, checkerboard(a)) for a in range(WORDS)]
    for _ in range(2):
        accesses += [Access(False, a, checkerboard(a)) for a in range(WORDS)]
    return accesses


def power_moving() -> list[Access]:
    """The power pattern with a new word at each write-read pair, the addresses of successive pairs differing in two or four bits."""
    addresses = (0x3, 0xC, 0x5, 0xA, 0x6)
    accesses = []
    for k in range(10):
        word = CHECKERBOARD[(k // 2) % 2]
        accesses.append(Access(k % 2 == 0, addresses[k // 2], word))
    return accesses


SEQUENCES = {"pattern": march, "read": read_access, "power": power, "power_moving": power_moving, "mode": mode_change}


def start_edges(accesses: list[Access], first_edge: int, read_counts: int, write_counts: int) -> list[int]:
    """TCLK edge that accepts each access when every request goes out as soon as RDY allows."""
    edges = []
    edge = first_edge
    for access in accesses:
        edges.append(edge)
        edge += write_counts if access.write else read_counts
    return edges

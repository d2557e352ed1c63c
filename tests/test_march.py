import pytest

from sramchar.march import (BITS, CHECKERBOARD, SEQUENCES, WORDS, Access, checkerboard, inverse, march,
                            power, power_moving, read_access, start_edges)

MASK = (1 << BITS) - 1


def replay(accesses):
    """Words held by the array after each write, checked against every read on the way."""
    memory = {}
    for access in accesses:
        if access.write:
            memory[access.address] = access.data
        else:
            assert access.address in memory, f"word {access.address} read before it is written"
            assert access.data == memory[access.address]
    return memory


def test_checkerboard():
    assert CHECKERBOARD[0] ^ CHECKERBOARD[1] == MASK
    for word in CHECKERBOARD:
        assert all(((word >> k) & 1) != ((word >> (k + 1)) & 1) for k in range(BITS - 1))
    assert [checkerboard(a) for a in range(4)] == [0xAAAA, 0x5555, 0xAAAA, 0x5555]
    assert inverse(0xAAAA) == 0x5555
    assert inverse(0) == MASK


def test_march_counts():
    accesses = march()
    reads = [a for a in accesses if not a.write]
    assert len(accesses) == 64
    assert len(reads) == 32
    assert BITS * len(reads) == 512


@pytest.mark.parametrize("bench", sorted(SEQUENCES))
def test_every_word_written_before_read(bench):
    replay(SEQUENCES[bench]())


def test_march_phases():
    accesses = march()

    # CHECKERBOARD UP
    assert accesses[:WORDS] == [Access(True, a, checkerboard(a)) for a in range(WORDS)]

    # READ AND WRITE INVERSE UP
    middle = accesses[WORDS:3 * WORDS]
    assert [a.address for a in middle] == [a for a in range(WORDS) for _ in range(2)]
    assert [a.write for a in middle] == [False, True] * WORDS
    for read, write in zip(middle[::2], middle[1::2]):
        assert read.data == checkerboard(read.address)
        assert write.data == inverse(read.data)

    # READ INVERSE DOWN
    last = accesses[3 * WORDS:]
    assert [a.address for a in last] == list(range(WORDS - 1, -1, -1))
    assert not any(a.write for a in last)
    assert all(a.data == inverse(checkerboard(a.address)) for a in last)


def test_march_reads_every_bit_both_ways():
    seen = {}
    for access in march():
        if not access.write:
            seen.setdefault(access.address, set()).add(access.data)
    assert sorted(seen) == list(range(WORDS))
    for words in seen.values():
        ones = zeros = 0
        for word in words:
            ones |= word
            zeros |= inverse(word)
        assert ones == MASK and zeros == MASK


def test_read_access_sequence():
    accesses = read_access()
    assert [a.write for a in accesses] == [True, True, False, False, False] * 2

    for group in (accesses[:5], accesses[5:]):
        writes, reads = group[:2], group[2:]
        assert writes[0].address ^ writes[1].address == (1 << 4) - 1
        assert [r.address for r in reads] == [writes[0].address, writes[1].address, writes[0].address]
        assert [r.data for r in reads] == [writes[0].data, writes[1].data, writes[0].data]
        assert reads[0].data ^ reads[1].data == MASK
        assert reads[1].data ^ reads[2].data == MASK

    # checkerboard first, then the solid words
    assert {a.data for a in accesses[:5]} == {0x5555, 0xAAAA}
    assert {a.data for a in accesses[5:]} == {0x0000, MASK}


@pytest.mark.parametrize("pattern", [power, power_moving])
def test_power_pattern_turns_every_bit(pattern):
    accesses = pattern()
    assert [a.write for a in accesses] == [True, False] * 5
    writes, reads = accesses[::2], accesses[1::2]
    for write, read in zip(writes, reads):
        assert (read.address, read.data) == (write.address, write.data)
    for earlier, later in zip(writes, writes[1:]):
        assert earlier.data ^ later.data == MASK


def test_power_moving_address():
    pairs = [a.address for a in power_moving()[::2]]
    assert len(set(pairs)) == len(pairs)
    for earlier, later in zip(pairs, pairs[1:]):
        assert bin(earlier ^ later).count("1") >= 2
    assert {a.address for a in power()} == {0x3}


def test_start_edges_reads_longer():
    accesses = [Access(True, 0, 1), Access(False, 0, 1), Access(False, 1, 0), Access(True, 1, 2),
                Access(False, 1, 2)]
    assert start_edges(accesses, 7, 10, 9) == [7, 16, 26, 36, 45]


def test_start_edges_writes_longer():
    accesses = [Access(True, 0, 1), Access(False, 0, 1), Access(False, 1, 0), Access(True, 1, 2),
                Access(False, 1, 2)]
    assert start_edges(accesses, 3, 4, 6) == [3, 9, 13, 17, 23]


def test_start_edges_read_access():
    # Two writes, then three reads, twice
    assert start_edges(read_access(), 7, 10, 9) == [7, 16, 25, 35, 45, 55, 64, 73, 83, 93]
    assert start_edges(read_access(), 7, 9, 10) == [7, 17, 27, 36, 45, 54, 64, 74, 83, 92]


def test_start_edges_march_end():
    edges = start_edges(march(), 7, 10, 9)
    assert len(edges) == 64
    assert edges[WORDS] == 7 + WORDS * 9
    assert edges[-1] == 7 + 32 * 9 + 31 * 10

import pytest

# LOGIC MODEL OF THE 2/3 CHAIN
# The cells of spice/divider.sp as logic, one step a rising ck edge.


def edge(state, word):
    """The chain after one rising ck edge: cell i clocks when q1 of cell i - 1 rises, and reads
    the mod signal of cell i + 1 as it was before the edge."""
    q1, q2, m = list(state["q1"]), list(state["q2"]), list(state["m"])
    clocked = True
    for cell in range(4):
        if not clocked:
            break
        mod_in = m[cell + 1] if cell < 3 else 1
        swallow = q2[cell] and mod_in and (word >> cell & 1)
        rose = not q1[cell] and not swallow
        q1[cell], q2[cell], m[cell] = int(rose), q1[cell], int(q2[cell] and mod_in) if cell < 3 else q2[cell]
        clocked = rose
    return dict(q1=q1, q2=q2, m=m, out=state["m"][0])


def periods(state, words, count=4):
    """ck edges from the start to the first division edge, then between division edges."""
    edges, last, out, k = [], 0, 0, 0
    while len(edges) < count and k < 200:
        k += 1
        state = edge(state, words(k))
        if state["out"] and not out:
            edges.append(k - last)
            last = k
        out = state["out"]
    return edges


def loaded(word):
    """The state the chain is loaded with while held: q1 of each cell its word bit, q2 of the last
    cell its complement, every other flop reset."""
    return dict(q1=[word >> cell & 1 for cell in range(4)], q2=[0, 0, 0, 1 - (word >> 3 & 1)], m=[0] * 4, out=0)


@pytest.mark.parametrize("word", [7, 8, 9, 0, 15])
def test_reset_chain_counts_32_first_whatever_the_word(word):
    reset = dict(q1=[0] * 4, q2=[0] * 4, m=[0] * 4, out=0)
    assert periods(reset, lambda k: word) == [32, 16 + word, 16 + word, 16 + word]


@pytest.mark.parametrize("first", range(16))
@pytest.mark.parametrize("later", [0, 7, 8, 9, 10, 15])
def test_loaded_chain_counts_the_word_first(first, later):
    # The cells read the word during a period for the next one, so the second period counts
    # the word read during the first.
    assert periods(loaded(first), lambda k: later) == [16 + first] + [16 + later] * 3


def test_loaded_chain_counts_the_held_word_twice():
    assert periods(loaded(9), lambda k: 9) == [25, 25, 25, 25]


@pytest.mark.parametrize("word", range(16))
def test_q2_of_cell_0_missing_the_first_edge_mends_itself(word):
    state = edge(loaded(word), word)
    state["q2"][0] = 0
    assert periods(state, lambda k: word) == [15 + word] + [16 + word] * 3

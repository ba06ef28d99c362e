"""Run slot tests"""

import threading
import time

import pytest

from phomap import decks


@pytest.fixture
def locks(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "LOCKS", tmp_path)
    monkeypatch.setattr(decks, "HOLD_DELAY_S", 0)
    monkeypatch.setattr(decks, "CORES", 4)
    return tmp_path


def release(slots):
    for handle in slots:
        handle.close()


def test_a_hold_takes_a_core_slot_too(locks):
    slots = decks.acquire("hold")
    assert decks.busy("hold") == 1 and decks.busy("core") == 1
    release(slots)
    assert decks.busy("hold") == 0 and decks.busy("core") == 0


def test_a_hold_waits_while_whole_macro_runs_and_holds_fill_the_cores(locks):
    macros = [decks.acquire("macro") for _ in range(3)]
    first = decks.acquire("hold")
    started = []
    waiting = threading.Thread(target=lambda: started.append(decks.acquire("hold")), daemon=True)
    waiting.start()
    time.sleep(2.5)
    assert not started
    release(macros[0])
    waiting.join(10)
    assert started and decks.busy("hold") == 2
    for slots in macros[1:] + [first] + started:
        release(slots)


def test_core_and_macro_runs_ignore_the_holds(locks):
    holds = [decks.acquire("hold") for _ in range(4)]
    macro, core = decks.acquire("macro"), decks.acquire("core")
    assert decks.busy("macro") == 1 and decks.busy("core") == 5
    for slots in holds + [macro, core]:
        release(slots)


def test_a_waiting_whole_macro_run_keeps_the_core_of_a_slot_that_comes_free(locks, monkeypatch):
    monkeypatch.setattr(decks, "CORES", 3)
    monkeypatch.setitem(decks.SLOTS, "macro", 2)
    macros = [decks.acquire("macro") for _ in range(2)]
    first = decks.acquire("hold")
    queued, held = [], []
    waiting = threading.Thread(target=lambda: queued.append(decks.acquire("macro")), daemon=True)
    waiting.start()
    time.sleep(0.5)
    hold = threading.Thread(target=lambda: held.append(decks.acquire("hold")), daemon=True)
    hold.start()
    assert decks.macro_demand() == 2

    # a whole-macro run ends: its slot goes to the waiting run, never to the second hold
    release(macros[0])
    waiting.join(10)
    time.sleep(2.5)
    assert queued and not held and decks.busy("macro_wait") == 0

    # the first hold ends, and the second takes its core
    release(first)
    hold.join(10)
    assert held
    for slots in [macros[1]] + queued + held:
        release(slots)


def test_whole_macro_demand_stops_at_the_slots(locks, monkeypatch):
    monkeypatch.setitem(decks.SLOTS, "macro", 1)
    first = decks.acquire("macro")
    queued = []
    threads = [threading.Thread(target=lambda: queued.append(decks.acquire("macro")), daemon=True) for _ in range(3)]
    for thread in threads:
        thread.start()
    time.sleep(0.5)
    assert decks.busy("macro_wait") == 3 and decks.macro_demand() == 1

    # let each waiting run through in turn
    release(first)
    for count in range(1, 4):
        deadline = time.time() + 10
        while len(queued) < count and time.time() < deadline:
            time.sleep(0.1)
        assert len(queued) == count
        release(queued[-1])
    assert decks.busy("macro_wait") == 0


def test_a_run_frees_its_slot_when_ngspice_exits_before_it_is_reaped(locks, tmp_path):
    deck = tmp_path / "run" / "short.spice"
    deck.parent.mkdir()
    deck.write_text("short run\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.control\ntran 1n 300u 0 1n\n.endc\n.end\n")
    process = decks.start_run(deck, "hold")
    assert decks.busy("hold") == 1 and decks.busy("core") == 1
    deadline = time.time() + 30
    while decks.busy("core") and time.time() < deadline:
        time.sleep(0.2)
    assert decks.busy("hold") == 0 and decks.busy("core") == 0
    assert decks.finish_run(process, deck.parent) >= 0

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

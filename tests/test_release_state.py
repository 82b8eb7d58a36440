"""Start state of the release bench against the synthesised sequencer"""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_release", ROOT / "benches" / "gen_release.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_registers_named_as_in_the_netlist():
    # The release deck sets flip-flops by instance name, so a resynthesised sequencer must keep them
    generator = load_generator()
    assert generator.SEQUENCER.is_file(), f"{generator.SEQUENCER} is missing; run make sequencer"
    generator.check_registers(generator.SEQUENCER)


def test_start_count_holds_force():
    generator = load_generator()
    state = generator.start_state(5)
    assert [state[name] for name in generator.COUNT_REGISTERS] == [1, 0, 1, 0]
    assert state[generator.DONE_REGISTER] == 0
    assert all(state[name] == 1 for name in generator.SYNC_REGISTERS)

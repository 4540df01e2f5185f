import numpy as np
import pytest

from meas import prbs, rxd

UI = 20e-9
T0 = 100e-9
VDD = 1.8
THRESHOLD = 0.9


def logic(bits, delay, rise_shift=0.0, fall_shift=0.0, step=0.05e-9, extra_bits=4):
    """rxd from bits, each edge at t0 + k*ui + delay, rising edges moved by
    rise_shift and falling ones by fall_shift; 0.2 ns edges."""
    bits = np.asarray(bits)
    time = np.arange(0, T0 + (len(bits) + extra_bits) * UI, step)
    volts = np.zeros_like(time)
    level = 0
    for k, bit in enumerate(bits):
        if bit == level:
            continue
        edge = T0 + k * UI + delay + (rise_shift if bit else fall_shift)
        ramp = np.clip((time - edge) / 0.2e-9 + 0.5, 0, 1)
        volts = volts + (ramp if bit else -ramp) * VDD
        level = bit
    return time, volts


def test_clean_record_has_no_error_and_an_eye_centred_delay():
    bits = prbs.prbs7(127)
    time, volts = logic(bits, 7e-9)
    errors, delay = rxd.bit_errors(time, volts, bits, T0, UI, THRESHOLD)
    assert errors == 0
    # open from 7 to 27 ns after each bit's start
    assert delay == pytest.approx(17e-9, abs=0.3e-9)


def test_flipped_bits_are_counted():
    bits = prbs.prbs7(127)
    sent = bits.copy()
    received = bits.copy()
    received[[40, 90]] ^= 1
    time, volts = logic(received, 5e-9)
    errors, _ = rxd.bit_errors(time, volts, sent, T0, UI, THRESHOLD)
    assert errors == 2


def test_inverted_output_is_all_errors():
    bits = prbs.prbs7(127)
    time, volts = logic(1 - bits, 5e-9)
    errors, _ = rxd.bit_errors(time, volts, bits, T0, UI, THRESHOLD)
    # the best delay still finds about half the bits wrong
    assert errors > 40


def test_judging_starts_at_first_bit():
    bits = prbs.prbs7(254)
    received = bits.copy()
    received[:127] = 0
    time, volts = logic(received, 5e-9)
    assert rxd.bit_errors(time, volts, bits, T0, UI, THRESHOLD, first_bit=127)[0] == 0
    assert rxd.bit_errors(time, volts, bits, T0, UI, THRESHOLD)[0] == 64


@pytest.mark.parametrize("rise, fall", [(2e-9, -1e-9), (-1e-9, 2e-9)])
def test_edge_error_is_the_spread_of_rises_and_falls(rise, fall):
    bits = prbs.prbs7(127)
    time, volts = logic(bits, 6e-9, rise, fall)
    spread = rxd.edge_error(time, volts, T0, UI, THRESHOLD, T0, T0 + 127 * UI + 10e-9)
    assert spread == pytest.approx(3e-9, abs=0.05e-9)


def test_edge_error_across_the_bit_boundary():
    # edges at 19 and 21 ns past a bit start straddle the grid's wrap
    bits = prbs.prbs7(127)
    time, volts = logic(bits, 20e-9, 1e-9, -1e-9)
    spread = rxd.edge_error(time, volts, T0, UI, THRESHOLD, T0, T0 + 128 * UI)
    assert spread == pytest.approx(2e-9, abs=0.05e-9)


def test_a_glitch_widens_the_edge_error():
    bits = prbs.prbs7(127)
    time, volts = logic(bits, 6e-9)
    # a pulse from 0.8 to 0.85 UI into bit 50, where the edges sit at 0.3 UI
    glitch = (time > T0 + 50.8 * UI) & (time < T0 + 50.85 * UI)
    volts[glitch] = VDD - volts[glitch][0]
    spread = rxd.edge_error(time, volts, T0, UI, THRESHOLD, T0, T0 + 127 * UI)
    assert spread > 0.4 * UI


def test_edge_times_and_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    crossing, sense = rxd.edge_times(time, volts, 0.9)
    assert crossing == pytest.approx([0.5, 2.5])
    assert list(sense) == [1, -1]


def test_recovery_time_after_an_event():
    bits = prbs.prbs7(600)
    received = bits.copy()
    # wrong (held low) from bit 100 to bit 349
    received[100:350] = 0
    time, volts = logic(received, 5e-9)
    event = T0 + 100 * UI
    took = rxd.recovery(time, volts, bits, T0, UI, THRESHOLD, event, settled_bits=127)
    last_wrong = 100 + np.nonzero(bits[100:350])[0][-1]
    assert took == pytest.approx((last_wrong + 1 - 100) * UI)


def test_no_recovery_is_an_error():
    bits = prbs.prbs7(400)
    received = bits.copy()
    received[300:] = 0
    time, volts = logic(received, 5e-9)
    with pytest.raises(ValueError):
        rxd.recovery(time, volts, bits, T0, UI, THRESHOLD, T0, settled_bits=127)


def test_record_cut_short_fails():
    bits = prbs.prbs7(127)
    time, volts = logic(bits, 5e-9, extra_bits=-10)
    with pytest.raises(ValueError):
        rxd.bit_errors(time, volts, bits, T0, UI, THRESHOLD)


def test_time_must_increase():
    with pytest.raises(ValueError):
        rxd.edge_times([0, 1, 1], [0, 1.8, 0], 0.9)


def write(folder, time, volts):
    rows = "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, volts))
    (folder / "rxd.txt").write_text(" time rxd\n" + rows + "\n")


def figures(text):
    return dict(line.split(" = ") for line in text.split("\n") if " = " in line)


def test_post_script_on_the_data_stimulus(tmp_path, monkeypatch, capsys):
    stimulus = prbs.stimulus("data")
    time, volts = logic(stimulus.bits, 8e-9)
    write(tmp_path, time, volts)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert rxd.main(["errors", "data"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["rxd_errors"] == "0"
    assert float(values["rxd_edge_ui"]) < 0.02
    assert rxd.main(["edges"]) == 0
    transitions = np.count_nonzero(np.diff(np.concatenate([[0], stimulus.bits])))
    assert int(figures(capsys.readouterr().out)["rxd_edges"]) == transitions


def test_post_script_counts_the_errors_of_a_stuck_rxd(tmp_path, monkeypatch, capsys):
    # rxd high on every bit: each judged zero is an error, and there is no
    # edge error to print, which a row on it must find missing
    stimulus = prbs.stimulus("data")
    time = np.arange(0, (stimulus.t0_ns + (stimulus.bits.size + 4) * stimulus.bit_ns) * 1e-9, 1e-9)
    write(tmp_path, time, np.full_like(time, VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert rxd.main(["errors", "data"]) == 0
    out = capsys.readouterr()
    values = figures(out.out)
    zeros = int(np.count_nonzero(stimulus.bits[stimulus.judge_from:] == 0))
    assert int(values["rxd_errors"]) == zeros > 0
    assert "rxd_edge_ui" not in values
    assert "fewer than two edges" in out.err


def test_post_script_fails_on_missing_or_garbled_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert rxd.main(["errors", "data"]) == 1
    (tmp_path / "rxd.txt").write_text(" time rxd\n0 0\n1e-9 x\n")
    assert rxd.main(["edges"]) == 1
    assert rxd.main(["errors", "nostimulus"]) == 1
    assert rxd.main(["sideways", "data"]) == 2
    assert rxd.main(["edges", "data"]) == 2
    assert rxd.main(["errors"]) == 2


def test_post_script_needs_the_supply(tmp_path, monkeypatch):
    time, volts = logic(prbs.prbs7(10), 5e-9)
    write(tmp_path, time, volts)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert rxd.main(["edges"]) == 1



def frame_end_record(chatter=(), step=0.05e-9):
    """rxd of the frame_end stimulus received as sent (edges 8 ns late), low
    through its tail, with a 1 ns high pulse from each time in chatter, and
    the end of the last bit."""
    stimulus = prbs.stimulus("frame_end")
    t0 = stimulus.t0_ns * 1e-9
    end = stimulus.end_ns * 1e-9
    time = np.arange(0, end + stimulus.tail_ns * 1e-9 + step, step)
    volts = np.zeros_like(time)
    level = 0
    for k, bit in enumerate(list(stimulus.bits) + [0]):
        if bit != level:
            edge = t0 + k * UI + 8e-9
            volts = volts + (1 if bit else -1) * VDD * np.clip((time - edge) / 0.2e-9 + 0.5, 0, 1)
            level = bit
    for start in chatter:
        volts[(time >= start) & (time < start + 1e-9)] = VDD
    return time, volts, end


END = prbs.stimulus("frame_end").end_ns * 1e-9


def test_late_edges_known_answer():
    time, volts, end = frame_end_record(chatter=(END + 300e-9, END + 2.5e-6))
    count, last = rxd.late_edges(time, volts, THRESHOLD, end, UI)
    assert count == 4
    assert last == pytest.approx(2.5e-6 + 1e-9, abs=0.1e-9)


def test_a_clean_frame_end_has_no_late_edge():
    # the last bit is a one: rxd falls 8 ns after its end, inside the next bit
    time, volts, end = frame_end_record()
    count, last = rxd.late_edges(time, volts, THRESHOLD, end, UI)
    assert count == 0
    assert last == pytest.approx(8e-9, abs=0.1e-9)


@pytest.mark.parametrize("offset, late", [(-0.2e-9, 0), (0.2e-9, 1)])
def test_an_edge_just_inside_and_just_outside_the_bit(offset, late):
    # a pulse that ends offset from one bit after the end of the last bit;
    # its rising edge, 1 ns earlier, lies inside
    time, volts, end = frame_end_record(chatter=(END + UI - 1e-9 + offset,))
    count, _ = rxd.late_edges(time, volts, THRESHOLD, end, UI)
    assert count == late


def test_late_edges_need_the_tail():
    time, volts, end = frame_end_record()
    cut = time < end + 0.5 * UI
    with pytest.raises(ValueError):
        rxd.late_edges(time[cut], volts[cut], THRESHOLD, end, UI)
    with pytest.raises(ValueError):
        rxd.late_edges(time, volts, THRESHOLD, end, UI, until=time[-1] + 1e-9)


def test_post_script_late_mode(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    time, volts, end = frame_end_record(chatter=(END + 1e-6,))
    write(tmp_path, time, volts)
    assert rxd.main(["late", "frame_end"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["rxd_late_edges"] == "2"
    assert float(values["rxd_last_edge_ns"]) == pytest.approx(1001, abs=0.1)
    # the same record cut before the end of the stimulus's tail
    kept = time < end + 2e-6
    write(tmp_path, time[kept], volts[kept])
    assert rxd.main(["late", "frame_end"]) == 1


def test_post_script_late_mode_fails_on_missing_or_garbled_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert rxd.main(["late", "frame_end"]) == 1
    (tmp_path / "rxd.txt").write_text(" time rxd\n0 0\n1e-9 x\n")
    assert rxd.main(["late", "frame_end"]) == 1
    (tmp_path / "rxd.txt").write_text(" time volts\n0 0\n1e-9 0\n2e-9 0\n")
    assert rxd.main(["late", "frame_end"]) == 1
    assert rxd.main(["late"]) == 2
    assert rxd.main(["late", "nostimulus"]) == 1


def stimulus_record(stimulus, wrong_from=None, delay=8e-9, step=0.1e-9):
    """rxd for a stimulus, right throughout or held low from bit wrong_from."""
    received = stimulus.bits.copy()
    if wrong_from is not None:
        received[wrong_from:] = 0
    t0 = stimulus.t0_ns * 1e-9
    ui = stimulus.bit_ns * 1e-9
    time = np.arange(0, t0 + (received.size + 4) * ui, step)
    index = np.clip(np.floor((time - t0 - delay) / ui).astype(int), -1, received.size - 1)
    volts = np.where(index >= 0, received[np.maximum(index, 0)], 0) * VDD
    return time, volts


def test_no_recovery_carries_its_lower_bound():
    bits = prbs.prbs7(400)
    received = bits.copy()
    received[300:] = 0
    time, volts = logic(received, 5e-9)
    with pytest.raises(rxd.NoRecovery) as miss:
        rxd.recovery(time, volts, bits, T0, UI, THRESHOLD, T0, settled_bits=127)
    assert miss.value.at_least == pytest.approx((400 - 127) * UI)


def test_post_script_recover_mode_prints_a_frame_miss_as_its_bound(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    frame = prbs.stimulus("frame")
    write(tmp_path, *stimulus_record(frame))
    assert rxd.main(["recover", "frame"]) == 0
    assert float(figures(capsys.readouterr().out)["rxd_recover_us"]) == pytest.approx(0, abs=0.05)
    # wrong from bit 350 to the end: more than the 273 bits before the
    # settled period, which is printed
    write(tmp_path, *stimulus_record(frame, wrong_from=350))
    assert rxd.main(["recover", "frame"]) == 0
    assert float(figures(capsys.readouterr().out)["rxd_recover_us"]) == pytest.approx(5.46)


def test_post_script_recover_mode_leaves_a_short_record_miss_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    # the ambient step's record is shorter than its row's limit, so a miss
    # there shows nothing that the row could judge
    step = prbs.stimulus("ambient_step")
    assert not step.bound_on_miss
    write(tmp_path, *stimulus_record(step, wrong_from=1350))
    assert rxd.main(["recover", "ambient_step"]) == 1
    assert "rxd_recover_us" not in capsys.readouterr().out

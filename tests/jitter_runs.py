import numpy as np

STEP_AT, SINE_AT, STOP = 60000.0, 100000.0, 140000.0


def write_jitter_run(folder, a=0.3, lag=2, tau=None, offset=1500.0, alternate=0.0, drift=0.0, tail=0.0,
                     sine_gain=1.0, still=True, step=20.0, peak=20.0, frequency=100e6, periods=3):
    """Pad edges of a 250 MHz clock (one every 2 ns) as bench jitter moves them,
    and slicer 0's clock offset ps after its own pad edge, with the same run
    without step or sine as jitter_base.txt unless still is false.

    The clock follows a first-order tracker of the pad: by default one that
    updates once an edge (pole a) on the pad edge lag edges earlier; with tau
    (ps) a continuous one, 3 ns behind the pad, that holds each pad edge's
    move until the next. Options: odd clock edges moved by alternate ps, a
    drift of the clock in ps/ns, a share tail of the step that follows a pole
    at 0.96, and the clock's response to the sine scaled by sine_gain."""

    def edges(size, height):
        pad, clock, inputs, moves = [], [], [], []
        fast = slow = 0.0
        for n in range(int(36000 / 2000), int(STOP / 2000)):
            t = n * 2000.0 + 300.0
            x = size if t >= STEP_AT else 0.0
            sine = height * np.sin(2 * np.pi * frequency * (t - SINE_AT) * 1e-12) if t >= SINE_AT else 0.0
            pad.append(t + x + sine)
            inputs.append(x + sine_gain * sine)
            moves.append((t, inputs[-1] - (inputs[-2] if len(inputs) > 1 else 0.0)))
            if tau is None:
                u = inputs[-1 - lag] if len(inputs) > lag else 0.0
                fast = a * fast + (1 - a) * u
            else:
                fast = sum(move * (1 - np.exp(-(t + offset - at - 3000.0) / tau))
                           for at, move in moves if t + offset - at > 3000.0)
            slow = 0.96 * slow + 0.04 * (inputs[-1 - lag] if len(inputs) > lag else 0.0)
            y = (1 - tail) * fast + tail * slow
            clock.append(t + offset + y + (alternate if n % 2 else 0.0) + drift * (t - 36000.0) / 1000)
        return pad, clock

    def square(grid, edges, rising_only):
        values = []
        for t in grid:
            before = sum(1 for e in edges if e <= t)
            if rising_only:
                near = min(edges, key=lambda e: abs(e - t))
                high = abs(t - near) < 500 and t >= near
                values.append(1.2 if high else 0.0)
            else:
                values.append(0.9 if before % 2 else 0.3)
        return values

    runs = [("jitter.txt", step, peak)] + ([("jitter_base.txt", 0.0, 0.0)] if still else [])
    for name, size, height in runs:
        pad, clock = edges(size, height)
        grid = sorted({round(e + d, 3) for e in pad + clock for d in (-10.0, 10.0)} | {36000.0, STOP})
        with open(folder / name, "w") as out:
            out.write(" time v(rx_pad_c) v(ck0)\n")
            for row in zip(grid, square(grid, pad, False), square(grid, clock, True)):
                out.write(f"{row[0] * 1e-12:.12e} {row[1]} {row[2]}\n")
    (folder / "jitter.manifest").write_text(
        f"step_ps {STEP_AT}\nstep_size_ps {step}\nsine_ps {SINE_AT}\nsine_mhz {frequency / 1e6:g}\n"
        f"sine_peak_ps {peak}\nsine_periods {periods}\nstop_ps {STOP}\nvdd 1.2\nvtt 0.6\nphase_sel 0\ndetune 64\n")

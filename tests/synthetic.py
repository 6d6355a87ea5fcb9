import numpy as np

INPUT_FREQUENCY = 2.4e9
INPUT_PERIOD = 1 / INPUT_FREQUENCY
STEP = 10e-12


# raw files

# each plot is (plotname, [(name, kind, values), ...]) and complex values make it an AC plot
def write_raw(path, plots, ascii=False):
    content = b""
    for plotname, vectors in plots:
        is_complex = any(np.iscomplexobj(values) for _, _, values in vectors)
        points = len(vectors[0][2])
        lines = [
            "Title: orrmill measure test",
            "Date: Thu Jan  1 00:00:00  1970",
            "Command: ngspice-45",
            f"Plotname: {plotname}",
            f"Flags: {'complex' if is_complex else 'real'}",
            f"No. Variables: {len(vectors)}",
            f"No. Points: {points}",
            "Variables:",
        ]
        lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(vectors)]
        table = np.column_stack([np.asarray(values) for _, _, values in vectors])
        if is_complex:
            table = table.astype(complex)

        if ascii:
            lines.append("Values:")
            for index, row in enumerate(table):
                fields = [
                    f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
                    for value in row
                ]
                lines.append(f" {index}\t{fields[0]}")
                lines += [f"\t{field}" for field in fields[1:]]
                lines.append("")
            content += ("\n".join(lines) + "\n").encode()
        else:
            lines.append("Binary:")
            data = table.view(float) if is_complex else table.astype(float)
            content += ("\n".join(lines) + "\n").encode() + data.astype("<f8").tobytes()
    path.write_bytes(content)
    return path


def write_transient(path, vectors, ascii=False):
    kinds = {"time": "time"}
    listed = [
        (name, kinds.get(name, "current" if name.startswith("i(") else "voltage"), values)
        for name, values in vectors.items()
    ]
    return write_raw(path, [("Transient Analysis", listed)], ascii)


# waveforms

def uniform_time(stop, step=STEP):
    return np.arange(0, stop + step / 2, step)


# a sine whose rising zero crossings fall exactly on edge_times, flat outside them
def cycle_wave(time, edge_times, amplitude):
    count = len(edge_times)
    phase = np.interp(time, edge_times, np.arange(count), left=0, right=count - 1)
    return amplitude * np.sin(2 * np.pi * phase)


def periodic_edges(start, period, stop):
    return np.arange(start, stop + period / 2, period)


def divider_vectors(time, input_wave, output_wave, input_common=0.9, output_common=1.2, swap=False):
    sign = -1 if swap else 1
    return {
        "time": time,
        "v(inp)": input_common + sign * input_wave / 2,
        "v(inn)": input_common - sign * input_wave / 2,
        "v(outp)": output_common + sign * output_wave / 2,
        "v(outn)": output_common - sign * output_wave / 2,
    }


def divider_record(stop=30e-9, ratio=2.0, input_amplitude=0.2, output_amplitude=0.2,
                   output_start=1e-9, swap=False, step=STEP):
    # amplitudes are peak values of v(p) - v(n)
    time = uniform_time(stop, step)
    input_wave = input_amplitude * np.sin(2 * np.pi * INPUT_FREQUENCY * time)
    edges = periodic_edges(output_start, ratio * INPUT_PERIOD, stop)
    output_wave = cycle_wave(time, edges, output_amplitude)
    return divider_vectors(time, input_wave, output_wave, swap=swap)


def never_divides(kind):
    vectors = divider_record()
    time = vectors["time"]
    if kind == "input frequency":
        wave = 0.3 * np.sin(2 * np.pi * INPUT_FREQUENCY * time + 0.4)
    elif kind == "flat":
        wave = np.zeros_like(time)
    elif kind == "noise":
        wave = np.random.default_rng(2).uniform(-0.009, 0.009, len(time))
    elif kind == "double frequency":
        wave = 0.3 * np.sin(4 * np.pi * INPUT_FREQUENCY * time)
    vectors["v(outp)"] = 1.2 + wave / 2
    vectors["v(outn)"] = 1.2 - wave / 2
    return vectors

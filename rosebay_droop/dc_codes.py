from pathlib import Path

MEASURED_CYCLES = 96
CODE_LINES = [f"v(d{bit})" for bit in range(7)]
COLUMNS = ["time", "v(clk)", "v(inp)", "v(inn)", "v(vref)", *CODE_LINES]

# A sampled code bit must lie within 10% of a rail.
LOGIC_MARGIN = 0.1


class RecordError(ValueError):
    pass


def read_record(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if names != COLUMNS:
        raise RecordError(f"{path}: columns {names}, expected {COLUMNS}")
    record = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise RecordError(f"{path}:{number}: {len(words)} values, expected {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        for name, value in zip(names, values):
            record[name].append(value)
    if len(record["time"]) < 2 or any(b <= a for a, b in zip(record["time"], record["time"][1:])):
        raise RecordError(f"{path}: time is missing or does not increase")
    return record


def interpolate(times, values, at):
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    share = (at - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def rising_edges(times, clock, threshold):
    edges = []
    for i in range(1, len(times)):
        if clock[i - 1] < threshold <= clock[i]:
            share = (threshold - clock[i - 1]) / (clock[i] - clock[i - 1])
            edges.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return edges


def code_at(record, at, vdd):
    code = 0
    for name in CODE_LINES:
        level = interpolate(record["time"], record[name], at) / vdd
        if LOGIC_MARGIN < level < 1 - LOGIC_MARGIN:
            raise RecordError(f"{name} is {level * vdd:.3f} V at {at * 1e9:.3f} ns, no logic level")
        code += level >= 0.5
    return code


def differential_input(record, at):
    times = record["time"]
    return interpolate(times, record["v(inp)"], at) - interpolate(times, record["v(inn)"], at)


def segment(record, edges, vdd, sign, settling):
    chosen = [at for at in edges if differential_input(record, at) * sign > 0]
    if len(chosen) < settling + MEASURED_CYCLES:
        raise RecordError(f"{len(chosen)} clock edges with the {'positive' if sign > 0 else 'negative'} input, "
                          f"expected {settling + MEASURED_CYCLES}")
    measured = chosen[settling:settling + MEASURED_CYCLES]
    codes = [code_at(record, at, vdd) for at in measured]
    mean_code = sum(codes) / len(codes)
    times = record["time"]
    vin = sum(differential_input(record, at) for at in measured) / len(measured)
    vref = sum(interpolate(times, record["v(vref)"], at) for at in measured) / len(measured)
    if vref <= 0:
        raise RecordError(f"the reference is {vref:.3f} V")

    # output and input in units of full scale, -1 to +1
    output = (2 * mean_code - 7) / 7
    target = vin / vref
    return {"mean_code": mean_code, "vin": vin, "error_pct": 50 * (output - target)}


def measure(record, vdd, lead_in, settling):
    """Mean codes and errors of the positive input after the lead-in and the negative one after settling."""
    edges = rising_edges(record["time"], record["v(clk)"], vdd / 2)
    positive = segment(record, edges, vdd, +1, lead_in)
    negative = segment(record, edges, vdd, -1, settling)
    return {
        "mean_code_pos": positive["mean_code"],
        "mean_code_neg": negative["mean_code"],
        "vin_pos": positive["vin"],
        "vin_neg": negative["vin"],
        "signed_error_pos_pct": positive["error_pct"],
        "signed_error_neg_pct": negative["error_pct"],
        "error_pos_pct": abs(positive["error_pct"]),
        "error_neg_pct": abs(negative["error_pct"]),
    }


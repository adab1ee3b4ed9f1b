"""Output line plot"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target):
    with open(source, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        print(f"{source} holds no line")
        return 1
    temperature = [float(row["temperature_c"]) for row in rows]

    # Print the table
    print(f"{'T (C)':>7} {'OUT code 0 (V)':>15} {'error (C)':>10} {'OUT trimmed (V)':>16} {'error (C)':>10}")
    for row in rows:
        print(f"{float(row['temperature_c']):7.1f} {float(row['out_code0_v']):15.5f} {float(row['error_code0_c']):10.3f} "
              f"{float(row['out_trimmed_v']):16.5f} {float(row['error_trimmed_c']):10.3f}")

    # Draw OUT and its error
    figure, (line, error) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    line.plot(temperature, [float(row["out_code0_v"]) for row in rows], label="code 0/0")
    line.plot(temperature, [float(row["out_trimmed_v"]) for row in rows], label="trimmed at 0 and 100 C")
    line.plot(temperature, [1.0 + 0.01 * t for t in temperature], "k:", label="1.00 V + 10 mV/C")
    line.set_ylabel("OUT (V)")
    line.legend()
    line.grid(True)
    error.plot(temperature, [float(row["error_code0_c"]) for row in rows], label="code 0/0")
    error.plot(temperature, [float(row["error_trimmed_c"]) for row in rows], label="trimmed")
    error.axhline(2.5, color="r", linestyle="--")
    error.axhline(-2.5, color="r", linestyle="--")
    error.set_xlabel("temperature (C)")
    error.set_ylabel("error (C)")
    error.grid(True)
    figure.suptitle("Gatsen output at tt, schematic (trim bench)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))

import numpy as np

from measure.common import BOLTZMANN, T0, MeasureError, finite_float, main, read_table, run_folder


def noise_figure_db(density, source_ohms):
    """Noise figure of an input-referred noise density (V/sqrt(Hz)) against the source's own at 290 K."""
    return 10 * np.log10(density ** 2 / (4 * BOLTZMANN * T0 * source_ohms))


def measure(parser, argv):
    parser.add_argument("--source-ohms", type=finite_float, required=True)
    parser.add_argument("--at", type=finite_float, default=2e9)
    parser.add_argument("--name", default="nf_hg_db")
    arguments = parser.parse_args(argv)
    if arguments.source_ohms <= 0:
        raise MeasureError(f"--source-ohms must be positive, not {arguments.source_ohms:g}")
    folder = run_folder(arguments)

    table = read_table(folder, "noise.data", "frequency")
    frequency = table.scale
    spectrum = table.real("inoise_spectrum")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{table.path}: frequency repeats")
    if not frequency[0] <= arguments.at <= frequency[-1]:
        raise MeasureError(
            f"{table.path}: {arguments.at:.6g} Hz outside the data, {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")

    # the spectrum is interpolated, then squared
    density = float(np.interp(arguments.at, frequency, spectrum))
    if density == 0:
        raise MeasureError(f"{table.path}: inoise_spectrum is zero at {arguments.at:.6g} Hz")
    return [(arguments.name, float(noise_figure_db(density, arguments.source_ohms)))]


if __name__ == "__main__":
    main("measure.noise", measure)

import json
import os

import model.noise
from bench import measure, plot_noise
from bench.noise_runs import measure_sources, print_jitter
from bench.parameters import measure_lock
from bench.spice import F_REF, FINISHED, ICP_CODE, Corner, cpu_seconds, run_bench


def main():
    corner = Corner(os.environ)
    lock = measure_lock(corner, F_REF)
    lock.save(corner.folder / "lock_parameters.json")
    band, vctrl = lock.lock_band, lock.lock_vctrl

    corner.progress(f"noise runs at band {band}, vctrl {vctrl:.4f} V")
    sources = measure_sources(corner, band, vctrl)
    (corner.folder / "noise_sources.json").write_text(json.dumps(sources, indent=1) + "\n")
    measure.figure("isf_rms_ps_per_fc", sources["isf"]["rms_s_per_coulomb"] * 1e-3)
    measure.figure("isf_mean_ps_per_fc", sources["isf"]["dc_s_per_coulomb"] * 1e-3)
    for name, value in sources["edges"]["jitter_s"].items():
        measure.figure(f"{name}_edge_jitter_ps", value * 1e12)

    # The lock parameters hold the kept band's curve alone, as band 0.
    result = model.noise.jitter(lock, F_REF, 0, vctrl, sources, icp_code=ICP_CODE)
    plot_noise.plot(corner.folder / "phase_noise.png", result,
                    plot_noise.title(lock, sources, band, vctrl, "the block runs of the noise bench"))
    print_jitter(result)
    measure.figure("free_ring_dbc_hz_1mhz", result["free_ring_dbc_hz_1mhz"])

    for name, seconds in {**lock.notes["cpu_s"], "noise": sum(sources["cpu_s"].values())}.items():
        measure.figure(f"{name}_cpu_s", seconds)
    measure.figure("total_cpu_min", cpu_seconds() / 60)
    corner.progress(FINISHED)


if __name__ == "__main__":
    run_bench("noise", main, ValueError)

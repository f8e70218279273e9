import shutil
import subprocess
from pathlib import Path

import numpy as np

from cupril import loopbench
from synthetic import RAIL, SUPPLY, synthetic

ROOT = Path(__file__).resolve().parent.parent


def replay(tmp_path, delay_packets=0.0):
    """Run the loop deck's decimator replay on a synthetic run, as the deck writes its inputs."""
    path, count = synthetic(tmp_path)
    waves = loopbench.Waveforms(path)
    time = waves.time
    packets_time = time + delay_packets
    np.savetxt(tmp_path / "replay_clock.dat",
               np.column_stack([time, waves.column("v(clk)") / RAIL, waves.column("v(pd)") / RAIL]))
    np.savetxt(tmp_path / "replay_packets.dat",
               np.column_stack([packets_time, waves.column("v(dp)") / RAIL, waves.column("v(dn)") / RAIL]))
    (tmp_path / "build").symlink_to(ROOT / "build")
    deck = tmp_path / "replay.sp"
    deck.write_text(f"""* replay check
.include {ROOT / 'benches/decimator_replay.spice'}
.control
tran 0.1u 7.3m 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata decimator.dat v(clk) v(valid) {' '.join(f'v(c{k})' for k in range(14))}
.endc
.end
""")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    decimated = loopbench.Waveforms(tmp_path / "decimator.dat")
    return loopbench.loop_figures(waves, RAIL, SUPPLY, 256, decimated, 0.5), count


def test_replay_counts_the_streams(tmp_path):
    figures, count = replay(tmp_path)
    assert figures["count"] == count == 85
    assert figures["count_difference"] == 0


def test_replay_keeps_a_packet_that_follows_its_edge_closely(tmp_path):
    # packet edges 20 ns after their clock edges, as at fast_hot
    figures, count = replay(tmp_path, delay_packets=20e-9)
    assert figures["count"] == count

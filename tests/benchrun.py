"""The project's netlisted benches, run by the tests through snipcell.spice on the
schematic netlist, with a header like the one signoff writes: the kit's MOS models
at a corner (with mismatch and a fixed seed when a seed is given) and the supply."""
from pathlib import Path

from snipcell import spice
from snipcell.study.runner import header

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "build" / "benches"


def deck(name):
    path = BENCHES / f"{name}.sp"
    assert path.is_file(), f"{path} is missing; make views netlists the benches"
    return path.read_text()


def run(name, folder, corner, supply=1.2, seed=None, body=None):
    """Run bench NAME (or BODY in its place) in FOLDER; the bench's title line is replaced."""
    body = (deck(name) if body is None else body).split("\n", 1)[1]
    return spice.run(header(name, corner, supply, seed) + body, folder)


# A walk down the supply: the butterfly of the instance xdut at high, high - step, ...
# down to low (the last step is cut short to end at low), each forced sweep in `points`
# steps, written as sweep_q_K and sweep_qb_K. The deck needs .csparam low, vforce and the
# resistors rq and rqb of the hold bench.
WALK = """\
.control
set wr_singlescale
set wr_vecnames
option numdgt={digits}
let target = low
let supply = {high}
let k = 0
while supply > target - 1e-6
  if supply < target + {step} / 2
    let supply = target
  end
  alterparam vdd = $&supply
  reset
  let increment = supply / {points}
  alter rq = 1m
  alter rqb = 1e15
  dc vforce 0 $&supply $&increment
  wrdata sweep_q_$&k v(xdut.q) v(xdut.qb) v(vdd)
  alter rq = 1e15
  alter rqb = 1m
  dc vforce 0 $&supply $&increment
  wrdata sweep_qb_$&k v(xdut.q) v(xdut.qb) v(vdd)
  destroy all
  setplot const
  let k = k + 1
  let supply = supply - {step}
end
.endc
"""


def walk_control(high, step, points, digits=9):
    return WALK.format(high=high, step=step, points=points, digits=digits)

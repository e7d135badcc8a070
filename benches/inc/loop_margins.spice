* ------------------------------------------------------------------------------
* loop_margins.spice   Phase and gain margin of one loop gain
* ------------------------------------------------------------------------------
* Needs loop_db and loop_deg (unwrapped) in the current AC plot, and the
* variables pm_least, gm_least and margins_unread. Both margins start at 0 and
* count as unread until a crossing sets them, so a loop that could not be
* formed or swept fails its rows instead of passing them.

let pm = 0
let gm = 0
let pm_read = 0
let gm_read = 0
let crossing_hz = 0
let gm_hz = 0
let sweep_hz = real(frequency)
let count = length(loop_db)
let dc_db = loop_db[0]

* phase margin, the least at any 0 dB crossing
let index = 0
let first = count
while index < count - 1
  let below = loop_db[index]
  let above = loop_db[index + 1]
  if (below > 0 and above <= 0) or (below <= 0 and above > 0)
    let part = below / (below - above)
    let deg = loop_deg[index] + part * (loop_deg[index + 1] - loop_deg[index])
    let margin = 180 + deg
    if pm_read = 0
      let pm = margin
      let pm_read = 1
      let first = index + 1
      let crossing_deg = deg
      let crossing_hz = exp(ln(sweep_hz[index]) + part * (ln(sweep_hz[index + 1]) - ln(sweep_hz[index])))
    else
      if margin < pm
        let pm = margin
      end
    end
  end
  let index = index + 1
end

* gain margin above the first crossing
* Each sample past -180 deg counts, and so does the gain interpolated where
* the phase passes -180 deg, starting from the crossing itself at 0 dB.
if pm_read = 1
  let last_db = 0
  let last_deg = crossing_deg
  let last_hz = crossing_hz
  if last_deg <= -180
    let gm = 0
    let gm_hz = crossing_hz
    let gm_read = 1
  end
  let index = first
  while index < count
    let here_db = loop_db[index]
    let here_deg = loop_deg[index]
    let here_hz = sweep_hz[index]
    if (last_deg > -180 and here_deg <= -180) or (last_deg <= -180 and here_deg > -180)
      let part = (last_deg + 180) / (last_deg - here_deg)
      let distance = -(last_db + part * (here_db - last_db))
      if gm_read = 0 or distance < gm
        let gm = distance
        let gm_hz = exp(ln(last_hz) + part * (ln(here_hz) - ln(last_hz)))
        let gm_read = 1
      end
    end
    if here_deg <= -180
      if gm_read = 0 or -here_db < gm
        let gm = -here_db
        let gm_hz = here_hz
        let gm_read = 1
      end
    end
    let last_db = here_db
    let last_deg = here_deg
    let last_hz = here_hz
    let index = index + 1
  end
end

* least over the loops measured
if pm < $pm_least
  set pm_least = "$&pm"
end
if gm < $gm_least
  set gm_least = "$&gm"
end
let unread = $margins_unread + 2 - pm_read - gm_read
set margins_unread = "$&unread"

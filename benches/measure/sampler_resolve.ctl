*ng_script
* Sampler resolve time over the aperture

* Runs the deck's circuit through the parameters offset_rise and offset_fall, the data edges
* against the second and third rising clock edge, and needs supply, period and first as vectors
* and v(ck) and v(q) saved. Each data edge is bisected against its clock edge. Data that comes
* early is sampled, late data leaves the old value. Both ends of the bracket run first and must
* disagree. The resolve time of a run is the last time after the clock edge that q lies outside
* ten percent of its final rail, and resolve_ns is the worst over every run. Scalars live in
* shell variables, since each run opens a new plot.
set worst = 0
foreach window 1 2
  set early = -400e-12
  set late = 400e-12
  set step = -2
  repeat 17
    if $step = -2
      let offset = $early
    else
      if $step = -1
        let offset = $late
      else
        let offset = ($early + $late)/2
      end
    end
    set offset = "$&offset"
    if $window = 1
      alterparam offset_rise = $offset
      alterparam offset_fall = -1e-9
    else
      alterparam offset_rise = -1e-9
      alterparam offset_fall = $offset
    end
    reset
    let stop = first + ($window + 1.9)*period
    tran 5p $&stop 0 5p
    let half = supply/2
    let rise_count = $window + 1
    meas tran edge when v(ck)=$&half rise=$&rise_count
    let settled = edge + 0.9*period
    meas tran q_final find v(q) at=$&settled
    set found = "$?&q_final"
    if $found ne 1
      echo "Error: sampler resolve: no clock edge or no q at window $window step $step"
      quit 1
    end

    * Find the last time q was outside ten percent of its final rail
    let inside_window = (time gt edge) * (time lt settled)
    if q_final gt half
      let outside = v(q) lt 0.9*supply
    else
      let outside = v(q) gt 0.1*supply
    end
    let last_out = vecmax(outside * inside_window * time)
    let delay = last_out - edge
    let resolve = (delay lt 0)*0 + (delay ge 0)*delay
    let worst = ($worst gt resolve)*$worst + ($worst le resolve)*resolve
    set worst = "$&worst"

    * Sampled when q took the new value
    if $window = 1
      let sampled = q_final gt half
    else
      let sampled = q_final lt half
    end
    let offset_ps = 1e12*$offset
    let resolve_ps = 1e12*resolve
    echo window $window step $step: offset $&offset_ps ps, sampled $&sampled, resolved after $&resolve_ps ps

    if $step = -2
      if sampled = 0
        echo "Error: sampler resolve: early data at window $window was not sampled"
        quit 1
      end
    else
      if $step = -1
        if sampled = 1
          echo "Error: sampler resolve: late data at window $window was sampled"
          quit 1
        end
      else
        if sampled
          set early = $offset
        else
          set late = $offset
        end
      end
    end
    let step = $step + 1
    set step = "$&step"
  end
end
let resolve_ns = 1e9*$worst

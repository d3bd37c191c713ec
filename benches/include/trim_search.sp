* Trim search at 27 C
* Runs at 27 C through a one-point temperature sweep, so that the corner's own temperature stays
* in force for the analyses after it. Leaves the chosen code in the vector code and in trim_code.
* It trims v(vi), or the node that a deck names in trim_node before the include.
.control
if $?trim_node = 0
  set trim_node = vi
end
setplot const
let code = 0
let step = 0
let v16 = 0
let vlow = 0
let vhigh = 0
while step lt 7
  * five binary steps, then the two neighbours
  if step lt 5
    let trial = code + 2^(4 - step)
  else
    let trial = code + step - 5
  end
  if trial gt 31
    let trial = 31
  end
  alterparam trim_code = $&trial
  reset
  dc temp 27 27 1
  let vnow = mean(v($trim_node))
  if step = 0
    let v16 = vnow
  end
  if step lt 5
    if vnow le 0.5
      let code = trial
    end
  end
  if step = 5
    let vlow = vnow
  end
  if step = 6
    let vhigh = vnow
  end
  let step = step + 1
end

* nearer of the two neighbours
if abs(vhigh - 0.5) lt abs(vlow - 0.5)
  let code = code + 1
end
if code gt 31
  let code = 31
end
alterparam trim_code = $&code
reset
echo "trim_code = $&code"
echo "v16_v = $&v16"
.endc

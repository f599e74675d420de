* Trim search by operating points, as sar_cal runs it, for the small-signal testbenches.
* The deck's own control section runs after this one, on the final code with the half-step cell off.
.control
set num_threads=1
* KLU gives wrong .noise results
option sparse
* vectors made before the first analysis stay visible in every plot
let high = 0
let code = 0
let bit = 5
let trial = 0
let level = 0
let offset_before = 0
let offset_after = 0

* search with the half-step cell on
op
let high = v(vdd)
alter vt5 dc = high
op
let offset_before = v(outp) - v(outn)
alter vt5 dc = 0
while bit >= 0
  let trial = code + 2^bit
  foreach k 5 4 3 2 1 0
    let level = high * (floor(trial / 2^$k) % 2)
    alter vt$k dc = level
  end
  op
  if v(outp) - v(outn) > 0
    let code = trial
  end
  let bit = bit - 1
end
foreach k 5 4 3 2 1 0
  let level = high * (floor(code / 2^$k) % 2)
  alter vt$k dc = level
end
alter vsearch dc = 0
op
let offset_after = v(outp) - v(outn)
echo "trim code $&code, offset before trim $&offset_before V, after trim $&offset_after V"
.endc

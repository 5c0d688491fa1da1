Replica search of the model bench on a divider whose answer is code 11
.param code=16
vtrial inp 0 {0.1*code}
vtarget inn 0 1.15
rtrial inp 0 1k
rtarget inn 0 1k

.control
set num_threads=1
let code = 0
let weight = 16
while weight > 0.5
  let trial = code + weight
  alterparam code = $&trial
  reset
  op
  if v(inp) < v(inn)
    let code = trial
  end
  let weight = weight/2
end
echo "code = $&code"
.endc
.end

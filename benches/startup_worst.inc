* WORST CASE
* The case farthest from the 14 mA target stands for the row.
let startup_worst = startup_iq[0]
let startup_index = 1
while startup_index < length(startup_iq)
  if abs(startup_iq[startup_index] - 14) > abs(startup_worst - 14)
    let startup_worst = startup_iq[startup_index]
  end
  let startup_index = startup_index + 1
end
echo "iq_ma = $&startup_worst"

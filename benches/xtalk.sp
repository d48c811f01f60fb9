Velsel crosstalk
.include rig.spice

* Supply the IP and the address logic
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vlogic logic 0 {vdd12}

* Decode a code voltage into the address bits
vcode code 0 0
bad0 ad0 0 v = {vdd12} * (floor(v(code) + 0.1) - 2 * floor((v(code) + 0.1) / 2))
bad1 ad1 0 v = {vdd12} * (floor((v(code) + 0.1) / 2) - 2 * floor((v(code) + 0.1) / 4))
bad2 ad2 0 v = {vdd12} * floor((v(code) + 0.1) / 4)
vaden aden 0 {vdd12}

* Hold every input at mid-rail; the aggressor gets the AC drive
vsrc0 src0 0 1.65 ac 0
vsrc1 src1 0 1.65 ac 0
vsrc2 src2 0 1.65 ac 0
vsrc3 src3 0 1.65 ac 0
vsrc4 src4 0 1.65 ac 0
vsrc5 src5 0 1.65 ac 0
vsrc6 src6 0 1.65 ac 0
vsrc7 src7 0 1.65 ac 0

rload out 0 10k
cload out 0 5p

* Try every selected channel against every off channel at 1 MHz
.control
let worst = -1000
let worst_selected = -1
let worst_aggressor = -1
let selected = 0
while selected < 8
  alter vcode dc = selected
  let aggressor = 0
  while aggressor < 8
    if aggressor ne selected
      alter vsrc$&aggressor ac = 1
      ac lin 1 1meg 1meg
      let coupling = db(v(out))
      if coupling > const.worst
        let const.worst = coupling
        let const.worst_selected = const.selected
        let const.worst_aggressor = const.aggressor
      end
      alter vsrc$&aggressor ac = 0
      setplot const
    end
    let aggressor = aggressor + 1
  end
  let selected = selected + 1
end
let xtalk_db = worst
print worst_selected worst_aggressor xtalk_db
.endc
.end

Velsel16d differential crosstalk
.include rig.spice

* Supply the IP and the address logic
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vlogic logic 0 {vdd12}

* Decode a code voltage into the address bits
vcode code 0 0
bad0 ad0 0 v = {vdd12} * (floor(v(code) + 0.1) - 2 * floor((v(code) + 0.1) / 2))
bad1 ad1 0 v = {vdd12} * (floor((v(code) + 0.1) / 2) - 2 * floor((v(code) + 0.1) / 4))
bad2 ad2 0 v = {vdd12} * (floor((v(code) + 0.1) / 4) - 2 * floor((v(code) + 0.1) / 8))
bad3 ad3 0 v = {vdd12} * floor((v(code) + 0.1) / 8)
vaden aden 0 {vdd12}

* Hold every input at mid-rail; the aggressor pair gets the AC drive, its n side in antiphase
vsrcp0 srcp0 0 dc 1.65 ac 0 0
vsrcp1 srcp1 0 dc 1.65 ac 0 0
vsrcp2 srcp2 0 dc 1.65 ac 0 0
vsrcp3 srcp3 0 dc 1.65 ac 0 0
vsrcp4 srcp4 0 dc 1.65 ac 0 0
vsrcp5 srcp5 0 dc 1.65 ac 0 0
vsrcp6 srcp6 0 dc 1.65 ac 0 0
vsrcp7 srcp7 0 dc 1.65 ac 0 0
vsrcp8 srcp8 0 dc 1.65 ac 0 0
vsrcp9 srcp9 0 dc 1.65 ac 0 0
vsrcp10 srcp10 0 dc 1.65 ac 0 0
vsrcp11 srcp11 0 dc 1.65 ac 0 0
vsrcp12 srcp12 0 dc 1.65 ac 0 0
vsrcp13 srcp13 0 dc 1.65 ac 0 0
vsrcp14 srcp14 0 dc 1.65 ac 0 0
vsrcp15 srcp15 0 dc 1.65 ac 0 0
vsrcn0 srcn0 0 dc 1.65 ac 0 180
vsrcn1 srcn1 0 dc 1.65 ac 0 180
vsrcn2 srcn2 0 dc 1.65 ac 0 180
vsrcn3 srcn3 0 dc 1.65 ac 0 180
vsrcn4 srcn4 0 dc 1.65 ac 0 180
vsrcn5 srcn5 0 dc 1.65 ac 0 180
vsrcn6 srcn6 0 dc 1.65 ac 0 180
vsrcn7 srcn7 0 dc 1.65 ac 0 180
vsrcn8 srcn8 0 dc 1.65 ac 0 180
vsrcn9 srcn9 0 dc 1.65 ac 0 180
vsrcn10 srcn10 0 dc 1.65 ac 0 180
vsrcn11 srcn11 0 dc 1.65 ac 0 180
vsrcn12 srcn12 0 dc 1.65 ac 0 180
vsrcn13 srcn13 0 dc 1.65 ac 0 180
vsrcn14 srcn14 0 dc 1.65 ac 0 180
vsrcn15 srcn15 0 dc 1.65 ac 0 180

.save v(outp) v(outn)

* Go straight to gmin stepping at each operating point. At tt plain Newton did not converge in
* 1000 iterations, and its first 100 cost each of the 240 runs about a quarter of its time.
.option noopiter

* Try every selected pair against every other pair at 1 MHz
.control
let worst = -1000
let worst_p = -1000
let worst_n = -1000
let worst_selected = -1
let worst_aggressor = -1
let selected = 0
while selected < 16
  alter vcode dc = selected
  let aggressor = 0
  while aggressor < 16
    if aggressor ne selected
      alter vsrcp$&aggressor acmag = 1
      alter vsrcn$&aggressor acmag = 1
      ac lin 1 1meg 1meg
      let coupling = db((v(outp) - v(outn)) / 2)
      if coupling > const.worst
        let const.worst = coupling
        let const.worst_p = db(v(outp))
        let const.worst_n = db(v(outn))
        let const.worst_selected = const.selected
        let const.worst_aggressor = const.aggressor
      end
      alter vsrcp$&aggressor acmag = 0
      alter vsrcn$&aggressor acmag = 0
      setplot const
    end
    let aggressor = aggressor + 1
  end
  let selected = selected + 1
end
let xtalk_diff_db = worst
let xtalk_p_db = worst_p
let xtalk_n_db = worst_n
print worst_selected worst_aggressor xtalk_diff_db xtalk_p_db xtalk_n_db
.endc
.end

* 0.5 dB end pad at 16 GHz, tt: ideal, rppd and rsil series arms
.lib cornerRES.lib res_typ

* PORTS
V1 ideal_in 0 dc 0 ac 1 portnum 1 z0 50
V2 ideal_out 0 dc 0 ac 0 portnum 2 z0 50
V3 rppd_in 0 dc 0 ac 0 portnum 3 z0 50
V4 rppd_out 0 dc 0 ac 0 portnum 4 z0 50
V5 rsil_in 0 dc 0 ac 0 portnum 5 z0 50
V6 rsil_out 0 dc 0 ac 0 portnum 6 z0 50

* IDEAL T
RIDEALA ideal_in ideal_mid 1.4387
RIDEALB ideal_mid ideal_out 1.4387
RIDEALC ideal_mid 0 868.11

* RPPD ARMS
XRPPDA rppd_in rppd_mid 0 rppd w=138.9u l=0.5u
XRPPDB rppd_mid rppd_out 0 rppd w=138.9u l=0.5u
XRPPDC rppd_mid 0 0 rppd w=1u l=3.09u

* RSIL ARMS
XRSILA rsil_in rsil_mid 0 rsil w=8.68u l=0.5u
XRSILB rsil_mid rsil_out 0 rsil w=8.68u l=0.5u
XRSILC rsil_mid 0 0 rppd w=1u l=3.09u

.control
set num_threads=1
sp lin 1 16G 16G

* RETURN LOSS BEHIND AN 8 DB LOAD
* The chain's reflection phase is not known before layout, so the worst and best of 72 load phases are printed.
let gmag = 10^(-8/20)
let pad = 0
while pad < 3
  if pad = 0
    set arms = ideal
    let s11 = s_1_1
    let s21 = s_2_1
    let s12 = s_1_2
    let s22 = s_2_2
  end
  if pad = 1
    set arms = rppd
    let s11 = s_3_3
    let s21 = s_4_3
    let s12 = s_3_4
    let s22 = s_4_4
  end
  if pad = 2
    set arms = rsil
    let s11 = s_5_5
    let s21 = s_6_5
    let s12 = s_5_6
    let s22 = s_6_6
  end
  let worst = 100
  let best = 0
  let step = 0
  while step < 72
    let theta = step*pi/36
    let gl = gmag*cos(theta) + j(gmag*sin(theta))
    let rl = -db(s11 + s21*s12*gl/(1 - s22*gl))
    if rl < worst
      let worst = rl
    end
    if rl > best
      let best = rl
    end
    let step = step + 1
  end
  let loss = -db(s21)
  let own = -db(s11)
  echo "$arms loss_db $&loss own_rl_db $&own rl_behind_8db_worst $&worst best $&best"
  let pad = pad + 1
end
.endc
.end

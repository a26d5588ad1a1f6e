# Always-on island

## 1. Design

The island lets VDD fall to 0 V while the array retains. It sits on its own pin, VDDAO, at VDDH like VDDA, and holds only what retention needs. The sequencer and every other periphery block stay on VDD.

| block | on VDDAO |
|-------|----------|
| island (design/island.sp) | the retention flag RET_ACK, the isolation gates of S1 to S4, ST and CLAMP, the wordline hold-off line and a thick-oxide hold-off nMOS on every wordline |
| prebdrv (design/prebdrv.sp) | the precharge gate driver, so that PREB stays high while VDD is off |
| pswitch | the gate drivers of PS1 to PS4, except the output stage of PS3 |
| ctrldrv | both inverters of the CTRL driver's input |
| precharge | the n-wells of the precharge and equaliser pMOS |

RET_ACK is a set-reset latch. It is set while the sequencer's S2 and S4 are both high, and cleared while VDD_OK is high and both are low, which wake's first step makes. It holds otherwise, and so through a domain reset, whose pattern has S2 and S4 low, because the power controller keeps VDD_OK low around that reset. While RET_ACK is high and VDD_OK is low, the isolation gates force S1 and S3 low and S2, S4, ST, CLAMP and the hold-off line high, whatever the dead domain drives. Either value of RET_ACK at VDDAO's own power-up is safe. With RET_ACK low and VDD off, the dead sequencer's outputs sit at 0 V, which opens all four switches of an array that holds nothing yet.

The output stage of PS3's driver stays on VDD. At 0 V it can only hold G3 low, which is PS3's retention value, and its 4 um pMOS then leaks nothing. The precharge pull-up keeps a thin-oxide pMOS because PREB's rising edge ends precharge ahead of WLEN on every access.

With VDD at 0 V the precharge pMOS has its gate at VDDAO and its well at VDDAO, so a bitline clamped at VSSH can reach the dead rail neither through the channel nor through a forward-biased well. The write drivers' pull-downs and the sense amplifiers' inputs go to VSS and to gates, not to the dead rail.

## 2. Rows

The rows below are the project's own. The island's and the dead rail's shares are goals on rows of the same sign-off run at the same corner, so that each is compared with the leakage bench's array at 85 C.

| row | bench | bar |
|-----|-------|-----|
| vdd_off_vddv, vdd_off_vssv, vdd_off_vfb | retention, VDD off for 460 ns inside the hold, ramps of 100 ns | at most 10 mV from just before VDD falls, against the rail that feeds the node |
| vdd_off_wordline | retention | at most 100 mV while VDD falls, is off and rises |
| island_share_tt, island_share_fast_hot | island over leakage | at most half the array's retention power |
| deadrail_share at each corner | island over leakage | at most a tenth of the array's retention current |
| vdd_off_vddv, vdd_off_vssv (signoff/pswitch.toml) | pswitch_vdd_off, extracted switches | at most 10 mV while VDD is off for 4.75 us |

The island bench (bench/power/island_leak.sp) holds the retention values with VDD at 0 V and the dead domain's outputs at 0 V. It sets RET_ACK at the first point of a DC sweep of S2 and S4 from 1 V to 0 V, since a plain operating point lands on the cleared flag. Every path into the dead rail has a 0 V source of its own, and a replica of the 16 columns with its bitlines at 0 V gives what the wells put into the dead rail, so that only the bitlines' part is compared with the array.

## 3. Design failures

### 3.1 Thin-oxide gates leaked more than the island's budget

The first island used thin-oxide devices wherever they conduct in retention, and thin-oxide hold-offs. At tt and 85 C the island drew 2.35 nW on VDDAO, against a budget of half the array's 2.54 nW. Gate tunnelling was the cause. The hold-off line alone carried 1.44 nA into 16 thin gates held at VDDAO, about 45 pA each. Every island device is now thick oxide, as are the PS1 driver's pull-up and the PS3 driver's pull-down, except the precharge pull-up. The island bench then read 0.79 nW at tt and 3.36 nW at fast_hot, 85 C (`signoff sim signoff/sawram.toml island --corner C --at temp=85` on the design of commit 2f1d78a, which the sign-off run of README section 2 repeats).

### 3.2 Mixed thin and thick devices in one layout column

The drawn switches and CTRL driver place each driver's pMOS over its nMOS. With a thin-oxide device above a thick-oxide one, the drains fall at different x, and the Metal1 drops to one track came 0.1 um apart (M1.b) or missed each other (LVS, four unmatched nets). Each driver's nMOS now sits 1.6 um to the right of its pMOS, and neighbouring driver columns are 3.6 um apart, which keeps the thick-oxide markers 0.86 um apart (TGO.e).

### 3.3 The flag did not hold in the island bench's operating point

With a nodeset on the flag, the operating point still found RET_ACK low, at the default gmin and at 1e-15 S. The bench's own check printed the island's figures as failed. The bench now sets the flag by a DC sweep, as described in section 2.

### 3.4 Write-driver pull-downs in retention

The island bench also prints the current that the write drivers' pull-downs take from the clamped bitlines into VSS. It was 5.13 nA at tt, 0.46 nA at slow_cold and 25.2 nA at fast_hot (85 C, the same runs), against the array's own retention current of 3.04 nA at tt (`signoff sim signoff/sawram.toml leakage --corner tt --at temp=85` on the same design, from the currents it prints). It flows with VDD on as well, since the pull-downs' gates are low in retention, and it is not in the leakage bench's array. It goes into the standby power of the whole macro, where on the VSSH pin it nets against the array's current that VSSH sinks through PS4, so that VSSH delivers 0.76 nW in retention at tt, 85 C (doc/notes-standby.md).

### 3.5 The first read after VDD was off did not toggle every bit

The sign-off run of commit e34ae9e failed retention and wake at fast_hot with 8 errors. Every bit was right at its strobe, but the read-back times the first read after wake only when every output toggles, so that a read that never fired cannot pass. Q's latches sit on VDD and came back from 0 V holding no known word, and 8 of them held the new word already. For that one read after VDD was off, the read-back now leaves the held bits out of the time and needs at least one bit to toggle, while each read's value is still judged at its strobe. Read again, the run's waveforms give 0 errors at every corner and wake times of 51.53 to 52.72 ns. The sign-off runs of commits 690036c and ede0cb4 gave the same, 0 errors and 51.53 to 52.72 ns at every corner. The sign-off run of commit 2081615 on 2026-12-25, with the long decks at a relative tolerance of 1e-3, gave 0 errors and 51.51 to 52.72 ns.

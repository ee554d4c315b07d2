# mt_summer layout for Magic: magic -dnull -noconsole -rcfile <kit magicrc> layout/mt_summer.tcl

# Floorplan
#
# Rows of device strips, bottom to top. A strip is one call of the kit's generator: kind (n = nfet_01v8,
# nl = nfet_01v8_lvt, p = pfet_01v8), finger width, length and the nets along it, diffusion and gate
# alternating, so that neighbouring schematic devices share their diffusion ({m1 30}: metal1 over the
# channel's end of each contact only). Orientation u puts the gate contacts on top and the diffusion
# contacts toward the channel below; d the other way round. tap VSS (VDD) is a substrate (well) tap of
# the given width, gap adds space, and axis marks the block's centre line, about which INTP's devices
# and INTN's are mirrored ({axis mid}: on the centre of the next strip).
#
#   tail       the tail under the pair, with the bias diode and the CM source's sink, MVB and MCVB
#   pair       the lvt pair, ABBA with a dummy at each end, between its steering switches and their dumps to VDD
#   steer_pc   CPRE and C1: the steering pairs of both sides about the complementary leg, G1 and G1V gates
#   data_pc    CPRE and C1 data switches of both sides, the splits MSP and MSN and MSV's two halves outside
#              them, the zero switches and their NOR gates
#   steer_mg   margin DAC: steering pairs and complementary leg, the NMOS of the GI and GV gates
#   data_mg    margin DAC data pair and zero switch, the PMOS of the GI and GV gates
#   steer_c23  C2 and C3 steering pairs about the complementary legs, the NMOS of the MW and MG decoders and
#              sign swaps
#   data_c23   C2 and C3 data switches of both sides, the PMOS of the decoders and sign swaps
#   cm         the common-mode source (MCMP, MCMN, and the diode and the switch in halves outside them)
#   reset      the reset PMOS of both sides with the RST drivers on INTP's side and the RSTB drivers on INTN's
#
# Every net that a strip brings to a channel runs there on the m2 track given in that channel's table;
# m1 risers run straight from each contact to it. A spine is an m3 vertical at a given x that joins a
# net's tracks in the channels listed; a reach draws a track wider than its terminals ask. The capacitors
# stand above the top channel, and each plate drops to its net's track there.
#
# Both sides couple alike. Any net that moves while the summer integrates (clocks, window gates, RST,
# RSTB, SC, SCV, the steering and data nodes) must see INTP as it sees INTN, or its edge leaves an offset
# (1.7 V over 1 fF into about 275 fF is 6 mV). So the strips near the axis are mirror images, with
# P and N nets exchanged; in each channel INTP and INTN share one track split at the axis, and each
# track beside it is a mirrored pair of the same kind or one net reaching as far on both sides; SC runs
# on the axis and SCV in twin spines; INTP's and INTN's spines run between VDD spines (VSS above the cm
# row). layout/couplings.py prints the extracted couplings of the two sides side by side.
#
# The integrator must not rise above VDD at the end of the reset, and every net that moves then (SC, CMS,
# RST) lifts it through its coupling. So VDD spines run beside SC's spine over its whole length, a supply
# track stands between INTP or INTN and SC in channel 3, CMS in channel 9 and RST in channel 10, and the
# splits and the CM source carry metal1 only over the last 8 % of their contacts.

set rows {
    tail d {
        {tap VSS 0.5}
        {n 8 0.5 {VSS NB TAIL NB VSS NB TAIL NB VSS NB TAIL NB VSS NB TAIL NB VSS NB TAIL NB VSS} {m1 30}}
        {tap VSS 0.5}
        {axis}
        {n 8 0.5 {TAIL NB VSS NB TAIL NB VSS NB TAIL NB VSS NB TAIL NB VSS NB TAIL NB VSS NB TAIL NB VSS
                  NB NB NB VSS NB CMG NB VSS} {m1 30}}
        {nl 8 0.5 {NB IIN IIN IIN NB} {m1 30}}
        {n 10 4 {VSS IIN VSS IIN VSS}}
        {tap VSS 0.5}
    }
    pair u {
        {n 6 0.15 {VDD CKIB XDP CKI INTP CKI XDP CKIB VDD}}
        {nl 5 0.22 {VSS VSS VSS}}
        {nl 5 0.22 {XDN XP TAIL XN XDP}}
        {axis}
        {nl 5 0.22 {XDP XN TAIL XP XDN}}
        {nl 5 0.22 {VSS VSS VSS}}
        {n 6 0.15 {VDD CKIB XDN CKI INTN CKI XDN CKIB VDD}}
    }
    steer_pc d {
        {tap VSS 0.5}
        {n 2 0.15 {CKQB CKI G1 CKI CKQB CKI G1 CKIB VSS CKIB G1 CKIB VSS}}
        {p 4 0.15 {CKQB CKIB G1 CKIB CKQB CKIB G1}}
        {tap VDD 0.5}
        {nl 2 0.3 {VDD CKQB PREBP CKQ INTP G1 C1BP G1V VDD}}
        {axis mid}
        {nl 2 0.3 {SCV CKQB IPREC CKQ SC G1 IC1C G1V SCV}}
        {nl 2 0.3 {VDD G1V C1BN G1 INTN CKQ PREBN CKQB VDD}}
        {tap VDD 0.5}
        {p 4 0.15 {VDD CKI G1V CKI VDD CKI G1V CKIB CKQ CKIB G1V CKIB CKQ}}
        {n 2 0.15 {G1V CKI CKQ CKI G1V CKI CKQ}}
        {tap VSS 0.5}
    }
    data_pc u {
        {tap VSS 0.5}
        {n 0.42 0.15 {ZPRE DPRE VSS DPREB ZPRE}}
        {n 0.42 0.15 {ZC1 D1 VSS D1B ZC1}}
        {p 1 0.15 {VDD DPRE NPRE DPREB ZPRE}}
        {p 1 0.15 {VDD D1 NC1 D1B ZC1}}
        {tap VDD 0.5}
        {nl 2 0.15 {VDD ZPRE IPRE}}
        {nl 2 0.15 {VDD ZC1 IC1}}
        {nl 6 0.5 {VDD IIN SCV IIN VDD IIN SCV IIN VDD} {m1 30}}
        {nl 6 0.5 {INTP IIN SC IIN INTP IIN SC IIN INTP} {m1 8}}
        {nl 2 0.15 {C1BP D1 IC1}}
        {nl 2 0.15 {IPRE DPRE PREBP}}
        {axis}
        {nl 2 0.15 {PREBN DPREB IPRE}}
        {nl 2 0.15 {IC1 D1B C1BN}}
        {nl 6 0.5 {INTN IIN SC IIN INTN IIN SC IIN INTN} {m1 8}}
        {nl 6 0.5 {VDD IIN SCV IIN VDD IIN SCV IIN VDD} {m1 30}}
        {tap VSS 0.5}
    }
    steer_mg d {
        {tap VSS 0.5}
        {n 8 0.15 {CKQ E0 GI EA CKI}}
        {n 8 0.15 {GI CKQ GNN E1 VSS E1 GNN CKIB GI}}
        {n 0.42 0.15 {GI EN VSS}}
        {nl 8 0.15 {SC GI IMGC GV SCV}}
        {nl 8 0.15 {VDD GV MGBP GI INTP}}
        {axis}
        {nl 8 0.15 {INTN GI MGBN GV VDD}}
        {n 8 0.15 {CKQB E0 GV E1 G1V}}
        {n 8 0.15 {GV EA CKIB}}
        {tap VSS 0.5}
    }
    data_mg u {
        {tap VDD 0.5}
        {p 8 0.15 {VDD E1B GNP1 E1B VDD E1B GNP1 E1B VDD E1B GNP1 E1B VDD E1B GNP1 E1B VDD E1B GNP1 E1B VDD E1B GNP1
                   CKIB GNP2 CKIB GNP1 CKIB GNP2 CKIB GNP1 CKIB GNP2 CKIB GNP1 CKIB GNP2 CKIB GNP1
                   CKIB GNP2 CKQ GI CKQ GNP2 CKIB GNP1 CKIB GNP2 CKQ GI CKQ GNP2 CKIB GNP1 E1B VDD}}
        {p 2 0.15 {VDD EAB GNP1}}
        {p 8 0.15 {CKQ E0B GI EAB CKI EAB GI E0B CKQ}}
        {tap VDD 0.5}
        {nl 1 0.15 {SCV MZ IMG}}
        {nl 8 0.15 {MGBP SGP IMG}}
        {axis}
        {nl 8 0.15 {IMG SGN MGBN}}
        {tap VDD 0.5}
        {p 8 0.15 {CKQB E0B GV E1B G1V E1B GV E0B CKQB}}
        {p 8 0.15 {CKIB EAB GV EAB CKIB}}
        {p 1 0.15 {GV ENB VDD}}
        {tap VDD 0.5}
    }
    steer_c23 d {
        {tap VSS 0.5}
        {n 0.42 0.15 {E0 W0B VSS MW_1 E0}}
        {n 0.42 0.15 {E1 MW_0 VSS W1B E1}}
        {n 0.42 0.15 {EA W0B VSS W1B EA}}
        {n 0.42 0.15 {EN MW_0 VSS MW_1 EN}}
        {n 0.42 0.15 {W0B MW_0 VSS MW_1 W1B}}
        {n 0.42 0.15 {E0B E0 VSS E1 E1B}}
        {n 0.42 0.15 {EAB EA VSS EN ENB}}
        {tap VSS 0.5}
        {gap 1.15}
        {nl 1 0.3 {VDD CKIB C2BP CKI INTP CKI C3BP CKIB VDD}}
        {axis mid}
        {nl 1 0.3 {SCV CKIB IC2C CKI SC CKI IC3C CKIB SCV}}
        {nl 1 0.3 {VDD CKIB C3BN CKI INTN CKI C2BN CKIB VDD}}
        {gap 1.36}
        {n 0.84 0.15 {D2 S2B D2S S2 D2B S2B D2SB S2 D2}}
        {n 0.84 0.15 {D3 S3B D3S S3 D3B S3B D3SB S3 D3}}
        {n 0.42 0.15 {S2B S2 VSS S3 S3B}}
        {gap 4.0}
        {n 0.42 0.15 {MZ MG_0 VSS MG_1 MZ MG_2 VSS MG_3 MZ MG_4 VSS}}
        {n 0.42 0.15 {SGP MSB VSS MZ SGP}}
        {n 0.42 0.15 {SGN MG_5 VSS MZ SGN}}
        {n 0.42 0.15 {VSS MG_5 MSB}}
        {tap VSS 0.5}
    }
    data_c23 u {
        {tap VDD 0.5}
        {p 1 0.15 {E0 MW_1 E0S W0B VDD MW_0 E1S W1B E1}}
        {p 1 0.15 {EA W1B EAS W0B VDD MW_0 ENS MW_1 EN}}
        {p 1 0.15 {W0B MW_0 VDD MW_1 W1B}}
        {p 1 0.15 {E0B E0 VDD E1 E1B}}
        {p 1 0.15 {EAB EA VDD EN ENB}}
        {gap 1.67}
        {nl 1 0.15 {IC3 D3S C3BP}}
        {nl 1 0.15 {C2BP D2S IC2}}
        {axis}
        {nl 1 0.15 {IC2 D2SB C2BN}}
        {nl 1 0.15 {C3BN D3SB IC3}}
        {tap VSS 0.5}
        {tap VDD 0.5}
        {p 1.68 0.15 {D2 S2 D2S S2B D2B S2 D2SB S2B D2}}
        {p 1.68 0.15 {D3 S3 D3S S3B D3B S3 D3SB S3B D3}}
        {p 1 0.15 {S2B S2 VDD S3 S3B}}
        {gap 4.0}
        {p 2 0.15 {VDD MG_0 MZ1 MG_1 MZ2 MG_2 MZ3 MG_3 MZ4 MG_4 MZ}}
        {p 2 0.15 {VDD MSB SGP1 MZ SGP}}
        {p 2 0.15 {VDD MG_5 SGN1 MZ SGN}}
        {p 1 0.15 {VDD MG_5 MSB}}
        {tap VDD 0.5}
    }
    cm d {
        {tap VDD 0.5}
        {p 8 0.5 {VDD CMG CMG} {m1 30}}
        {p 8 0.15 {CMS CKIB VDD}}
        {p 8 0.5 {INTP CMG CMS CMG INTP CMG CMS CMG INTP CMG CMS CMG INTP CMG CMS CMG INTP} {m1 8}}
        {axis}
        {p 8 0.5 {INTN CMG CMS CMG INTN CMG CMS CMG INTN CMG CMS CMG INTN CMG CMS CMG INTN} {m1 8}}
        {p 8 0.15 {VDD CKIB CMS}}
        {p 8 0.5 {CMG CMG VDD} {m1 30}}
        {tap VDD 0.5}
    }
    reset u {
        {tap VSS 0.5}
        {n 1 0.15 {RST CKQB VSS}}
        {n 7.5 0.15 {CKIB CKQ RST CKQ CKIB CKQ RST CKQ CKIB}}
        {tap VDD 0.5}
        {p 7.5 0.15 {CKIB CKQB RST CKQB CKIB CKQB RST CKQB CKIB CKQB RST CKQB CKIB CKQB RST CKQB CKIB}}
        {tap VDD 0.5}
        {p 8 0.15 {VDD RSTB INTP RSTB VDD RSTB INTP RSTB VDD}}
        {axis}
        {p 8 0.15 {VDD RSTB INTN RSTB VDD RSTB INTN RSTB VDD}}
        {tap VDD 0.5}
        {p 3 0.15 {CKI CKQB RSTB CKQB CKI CKQB RSTB CKQB CKI}}
        {p 2 0.15 {RSTB CKQ VDD}}
        {tap VDD 0.5}
        {n 3 0.15 {CKI CKQ RSTB}}
        {n 4 0.15 {RSTB RST VSS}}
        {tap VSS 0.5}
    }
}

# Channel c lies below row c (channel 0 under the tail, channel 10 above the reset row): track of each
# net, 0 at the bottom. A net that runs in the row below a channel must take a lower track than a net
# of the row above whose contact stands over it, so the risers of the two never meet.
set channels {
    0 {IIN 0 NB 1}
    1 {VSS_ 0 TAIL 1 NB 2 CMG 3 VSS^ 3 VDD_ 4 XDP 5 XDN 6 VDD^ 7 INTP 8 INTN 8}
    2 {XP 0 XN 1 CKIB 2 CKI 3 CKQ 4 CKQB 5 G1 6 G1V 7}
    3 {VSS_ 0 G1 1 G1V 1 CKQB 2 CKQ 2 VDD_ 3 IPREC 4 IC1C 4 ZPRE 4 SCV 5 ZC1 5 IPRE 6 IC1 7 C1BP 8 C1BN 8
       PREBP 9 PREBN 9 INTP 10 INTN 10 VDD^ 11 SC 12 VSS^ 13}
    4 {DPRE 0 DPREB 1 D1 2 D1B 3 IIN 4 ZPRE 5 ZC1 6 CKQ 7 GV 7 CKIB 8 GI 8 E0 9 E1 10 EA 11 EN 12}
    5 {VSS 0 IMGC 1 GNN 2 CKIB 2 GI 3 GV 3 CKQ 4 G1V 4 CKI 5 CKQB 5 GNP2 7 SC 7 GNP1 8 SCV 8
       MGBP 9 MGBN 9 INTP 10 INTN 10 VDD_ 11 IMG 12 VDD^ 13}
    6 {MZ 0 SGP 1 CKQ 1 SGN 2 E0B 3 MG_0 3 E1B 4 MG_1 4 EAB 5 W0B 5 MG_2 5 ENB 6 W1B 6 MG_3 6
       CKIB 7 S2B 7 MG_4 7 MW_0 8 E1 8 S2 8 MSB 8 MW_1 9 E0 9 S3B 9 MG_5 9 EA 10 S3 10 EN 11 CKI 12}
    7 {VSS_ 0 VDD_ 1 EN 2 D2 2 MZ 2 EA 3 D2S 3 SGP 3 E0 4 D2B 4 SGN 4 E1 5 D2SB 5 MSB 5
       W0B 6 D3 6 W1B 7 D3S 7 E0B 8 D3B 8 E1B 9 D3SB 9 EAB 10 S2B 10 ENB 11 S3B 11 IC2C 12 IC3C 12 SCV 13 SC 14
       C3BP 15 C3BN 15 INTP 16 INTN 16 C2BP 17 C2BN 17 IC2 17 IC3 18 VDD^ 19 VSS^ 20}
    8 {MW_0 0 D2S 0 S3 0 MG_0 0 MZ 0 MW_1 1 D2SB 1 S3B 1 MG_1 1 MSB 1 W0B 2 E1 2 D3S 2 MG_2 2 MG_5 2
       W1B 3 EN 3 D3SB 3 MG_3 3 E0 4 S2 4 MG_4 4 EA 5 S2B 5 CKIB 6 CMG 7}
    9 {CMS 0 VDD_ 1 INTP 2 INTN 2 VDD^ 3 CKIB 4 CKI 5 RST 6 RSTB 7 VSS 8}
    10 {CKQ 0 CKQB 1 RSTB 2 RST 3 VSS 4 INTP 5 INTN 5}
}

set spines {
    {VDD -2.6 {1_ 1^ 3_ 3^ 5_ 5^ 7_ 7^ 9_ 9^}}
    {VDD 2.6 {1_ 1^ 3_ 3^ 5_ 5^ 7_ 7^ 9_ 9^}}
    {VDD -0.9 {1^ 3_ 3^ 5_ 5^ 7_ 7^}}
    {VDD 0.9 {1^ 3_ 3^ 5_ 5^ 7_ 7^}}
    {VSS -2.3 {9 10}}
    {VSS 2.3 {9 10}}
    {VSS -22.5 {1_ 1^ 3_ 3^ 5 7_ 7^ 9 10}}
    {INTP -1.6 {1 3 5 7 9 10}}
    {INTN 1.6 {1 3 5 7 9 10}}
    {SC 0.0 {3 5 7}}
    {SCV -3.3 {3 5 7}}
    {SCV 3.3 {3 5 7}}
    {IIN 9.82 {0 4}}
    {CMG 15.1 {1 8}}
    {G1 -8.55 {2 3}}
    {G1V 8.1 {2 3 5}}
    {GI -5.14 {4 5}}
    {GV 5.14 {4 5}}
    {ZPRE -12.7 {3 4}}
    {ZC1 -12.0 {3 4}}
    {CKQ -15.0 {2 4 5 6 10}}
    {CKI -15.7 {2 5 6}}
    {CKIB -16.4 {2 4 6 8 9}}
    {CKQB -17.1 {2 3 10}}
    {CKQ 12.3 {2 3}}
    {CKQB 13.0 {2 5}}
    {CKI 13.7 {2 9}}
    {CKIB 14.4 {2 5}}
    {E0 -10.7 {4 6 7 8}}
    {EA -10.0 {4 6 7 8}}
    {E1 -9.3 {4 6 7 8}}
    {EN -8.6 {4 6 7 8}}
    {E0B -7.43 {6 7}}
    {E1B -6.31 {6 7}}
    {EAB -5.36 {6 7}}
    {ENB -4.5 {6 7}}
    {W0B -12.12 {6 7 8}}
    {W1B -11.4 {6 7 8}}
    {MW_0 -13.91 {6 8}}
    {MW_1 -13.2 {6 8}}
    {S2 6.5 {6 8}}
    {S3 9.69 {6 8}}
    {S2B 12.0 {6 7 8}}
    {S3B 12.95 {6 7 8}}
    {D2S 5.57 {7 8}}
    {D2SB 7.29 {7 8}}
    {D3S 8.97 {7 8}}
    {D3SB 11.27 {7 8}}
    {MG_0 16.97 {6 8}}
    {MG_1 17.67 {6 8}}
    {MG_2 18.37 {6 8}}
    {MG_3 19.07 {6 8}}
    {MG_4 19.77 {6 8}}
    {MZ 20.47 {6 7 8}}
    {MSB 21.17 {6 7 8}}
    {SGP 21.87 {6 7}}
    {SGN 22.57 {6 7}}
    {MG_5 23.27 {6 8}}
    {RSTB 9.9 {9 10}}
    {RST -9.9 {9 10}}
}

# Tracks drawn wider than their terminals and spines ask: channel, key, from x to x
set reach {
    {1 VDD_ -6.29 6.29}
    {1 XDP -5.73 1.59}
    {3 VDD_ -8.26 8.26}
    {3 IPRE -13.11 13.11}
    {3 IC1 -11.64 11.64}
    {5 SC -3.67 3.67}
    {5 IMG -4.25 4.25}
    {9 VDD^ -10.27 10.27}
    {9 CKIB -16.4 13.7}
    {9 CKI -16.4 13.7}
    {9 RST -15.6 15.6}
    {9 RSTB -15.6 15.6}
    {10 RSTB -9.9 9.9}
    {10 VSS -14.0 14.0}
}

# Capacitors above the top channel, the integration pair side by side about the axis: centre x and mirror
# (h puts the bottom plate's contact on the left);
# each plate drops to its net's track in the top channel at the x given
set caps {
    {CKP 4.06 4.06 -13.2 h}
    {CINTP 6.5 6.5 -4.78 h}
    {CINTN 6.5 6.5 4.78 0}
    {CKN 4.06 4.06 13.2 0}
}
set drops {
    {INTP CKP top -12.5}
    {RST CKP bottom -13.6}
    {INTP CINTP top -3.0}
    {VSS CINTP bottom -6.0}
    {INTN CINTN top 3.0}
    {VSS CINTN bottom 6.0}
    {INTN CKN top 12.5}
    {RST CKN bottom 13.6}
}

set ports {XP XN INTP INTN CKI CKIB CKQ CKQB DPRE DPREB D1 D1B D2 D2B D3 D3B S2 S3 MG_0 MG_1 MG_2 MG_3 MG_4 MG_5
           MW_0 MW_1 IIN IPRE IPREC IC1 IC1C IC2 IC2C IC3 IC3C IMG IMGC VDD VSS}
set internal {XDP XDN TAIL PREBP PREBN C1BP C1BN}

# Drawing

set ::unit 0.005
proc ongrid {v} { return [format %.3f [expr {round($v / $::unit) * $::unit}]] }
proc paint_rect {layer x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

set ::drawn {}
proc net_rect {net layer x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    lappend ::drawn [list $net $layer $x1 $y1 $x2 $y2]
}

# vias centred on (x, y); the lower metal reaches 0.03 beyond the cut's pad vertically, the upper horizontally
proc via1 {net x y} {
    net_rect $net m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    net_rect $net m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {net x y} {
    net_rect $net m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    net_rect $net m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {net x y} {
    net_rect $net m3 [expr {$x - 0.17}] [expr {$y - 0.19}] [expr {$x + 0.17}] [expr {$y + 0.19}]
    net_rect $net m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    paint_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Device strips: drawn once each by the kit's generator into a cell of their own, whose contacts are then
# read back from the saved cell to place the risers
set ::kinds {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8}
set ::stripcount 0

proc magrects {file layers} {
    set out {}
    set fd [open $file]
    set layer ""
    set scale 1
    while {[gets $fd line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {double($a) / $b * 0.01}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lsearch -exact $layers $layer] >= 0 && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend out [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $fd
    return $out
}

# contact tiles in one column (the saved cell may split a contact into several rectangles) merged into one
proc merge_columns {tiles} {
    set out {}
    foreach t [lsort -real -index 0 $tiles] {
        lassign $t x y1 y2
        if {[llength $out] > 0 && abs([lindex $out end 0] - $x) < 0.01} {
            lassign [lindex $out end] - a b
            lset out end [list $x [expr {min($a, $y1)}] [expr {max($b, $y2)}]]
        } else { lappend out $t }
    }
    return $out
}

proc strip_cell {kind w l nets orient {options {}}} {
    set gen [dict get $::kinds $kind]
    set nf [expr {([llength $nets] - 1) / 2}]
    set name "mt_summer_s[incr ::stripcount]"
    set params [dict create w $w l $l nf $nf m 1 guard 0 min_allc 0 viagate 100 viasrc 100 viadrn 100]
    if {$orient eq "u"} { dict set params topc 1; dict set params botc 0 } else { dict set params topc 0; dict set params botc 1 }
    # m1 over part of each diffusion contact only (drawn with the risers), where the strip's resistance does no harm
    set cover 0
    if {[dict exists $options m1]} {
        set cover [expr {max(0.5, 0.01 * [dict get $options m1] * $w)}]
        dict set params viasrc 0
        dict set params viadrn 0
    }
    # all gate contacts on one side need a finger pitch that clears poly contact to poly contact
    if {$l < 0.33} { dict set params gate_to_diffcont [expr {max(0.145, 0.5 * (0.545 - max($l, 0.185)) + 0.005)}] }
    load $name
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    save $name
    set sd {}; set gates {}; set diff {}
    foreach r [magrects $name.mag {ndiffc pdiffc polycont ndiff pdiff nmos pmos nmoslvt}] {
        lassign $r layer x1 y1 x2 y2
        switch -glob $layer {
            *diffc { lappend sd [list [expr {0.5 * ($x1 + $x2)}] $y1 $y2] }
            polycont { lappend gates [list [expr {0.5 * ($x1 + $x2)}] $y1 $y2] }
            default { lappend diff $y1 $y2 }
        }
    }
    set sd [merge_columns $sd]
    set gates [merge_columns $gates]
    if {[llength $sd] != $nf + 1 || [llength $gates] != $nf} { error "$name: $nf fingers drawn as [llength $sd] contacts, [llength $gates] gates" }
    set dlo [tcl::mathfunc::min {*}$diff]; set dhi [tcl::mathfunc::max {*}$diff]
    # the generator's metal1 on a gate contact is 0.23 tall, on a diffusion contact as tall as the diffusion
    set gy [expr {0.5 * ([lindex $gates 0 1] + [lindex $gates 0 2])}]
    load $::top
    return [dict create cell $name sd $sd gates $gates dlo $dlo dhi $dhi plo [expr {$gy - 0.115}] phi [expr {$gy + 0.115}] cover $cover \
                xlo [expr {[lindex $sd 0 0] - 0.175}] xhi [expr {[lindex $sd end 0] + 0.175}]]
}

# mcon and m1 over a diffusion contact's li between y1 and y2
proc contact_end {net x y1 y2} {
    paint_rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    net_rect $net m1 [expr {$x - 0.115}] [expr {$y1 - 0.06}] [expr {$x + 0.115}] [expr {$y2 + 0.06}]
}

# terminals: net, the channel the contact faces, the side it comes from (^ the row above, _ the row below),
# x, the y where its riser starts, and its strip
set ::terms {}
proc term {net channel side x y {strip ""}} { lappend ::terms [list $net $channel $side $x $y $strip] }

proc tap_cell {polarity w h} {
    set name "mt_summer_t[incr ::stripcount]"
    load $name
    if {$polarity eq "n"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    paint_rect $diff 0 0 $w $h
    set c [expr {0.5 * $w}]
    paint_rect $cont [expr {$c - 0.085}] 0.2 [expr {$c + 0.085}] [expr {$h - 0.2}]
    paint_rect li [expr {$c - 0.115}] 0.12 [expr {$c + 0.115}] [expr {$h - 0.12}]
    paint_rect mcon [expr {$c - 0.085}] 0.2 [expr {$c + 0.085}] [expr {$h - 0.2}]
    paint_rect m1 [expr {$c - 0.115}] 0 [expr {$c + 0.115}] $h
    save $name
    load $::top
    return $name
}

proc put_cell {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
}

# Rows and channels: channel c lies below row c, so a row's lower contacts face channel c and its upper
# contacts channel c + 1
set ::pitch 0.5
set ::margin 0.45
proc channel_tracks {c} {
    set table [expr {[dict exists $::channels $c] ? [dict get $::channels $c] : {}}]
    set n 0
    foreach {net track} $table { set n [expr {max($n, $track + 1)}] }
    return $n
}
proc channel_height {c} {
    set n [channel_tracks $c]
    if {$n == 0} { return 1.0 }
    return [expr {2 * $::margin + ($n - 1) * $::pitch}]
}
# A channel's table may name a net for both rows (NET), or for the row above (NET^) or below (NET_) alone
proc track_key {c net side} {
    foreach k [list $net$side $net] { if {[dict exists $::channels $c $k]} { return $k } }
    return ""
}
proc track_y {c key} {
    if {![dict exists $::channels $c $key]} { error "$key has no track in channel $c" }
    return [expr {[dict get $::chbase $c] + $::margin + [dict get $::channels $c $key] * $::pitch}]
}
proc key_net {key} { return [string trimright $key ^_] }

proc item_polarity {it} {
    switch [lindex $it 0] {
        strip { return [expr {[lindex $it 3] eq "p" ? "p" : "n"}] }
        tap { return [expr {[lindex $it 1] eq "VDD" ? "p" : "n"}] }
    }
    return ""
}

# Space between neighbouring items: diffusion spacing with some room, or a well's edge between n and p
proc item_space {a b} {
    if {$a eq "" || $b eq ""} { return 0.0 }
    return [expr {$a eq $b ? 0.6 : 1.2}]
}

proc build_rows {} {
    set ::chbase [dict create]
    set ::rowinfo {}
    set ::wells {}
    set y 0.0
    set r 0
    foreach {name orient elements} $::rows {
        dict set ::chbase $r $y
        set y [expr {$y + [channel_height $r]}]

        # draw the strips, then find the row's width, height and axis
        set items {}
        set span 0.0
        foreach e $elements {
            switch [lindex $e 0] {
                gap { lappend items [list gap [lindex $e 1]] }
                axis { lappend items [list axis {*}[lrange $e 1 end]] }
                tap { lappend items [list tap [lindex $e 1] [lindex $e 2]] }
                default {
                    lassign $e kind w l nets options
                    set s [strip_cell $kind $w $l $nets $orient $options]
                    lappend items [list strip $s $nets $kind]
                    if {$orient eq "u"} { set h [expr {[dict get $s phi] - [dict get $s dlo]}] } else { set h [expr {[dict get $s dhi] - [dict get $s plo]}] }
                    set span [expr {max($span, $h)}]
                }
            }
        }
        set tapheight [expr {min(1.0, $span - 0.4)}]
        set x 0.0
        set axis ""
        set centre 0
        set previous ""
        set placed {}
        foreach it $items {
            switch [lindex $it 0] {
                gap { set x [expr {$x + [lindex $it 1]}]; set previous ""; continue }
                axis {
                    if {[lindex $it 1] eq "mid"} { set centre 1; continue }
                    set axis [expr {$x + 0.3}]; set x [expr {$x + 0.6}]; set previous ""; continue
                }
                tap { set wd [lindex $it 2] }
                strip { set s [lindex $it 1]; set wd [expr {[dict get $s xhi] - [dict get $s xlo]}] }
            }
            set pol [item_polarity $it]
            set x [expr {$x + [item_space $previous $pol]}]
            if {$centre} { set axis [expr {$x + 0.5 * $wd}]; set centre 0 }
            lappend placed [list $x $it]
            set x [expr {$x + $wd}]
            set previous $pol
        }
        set shift [expr {$axis eq "" ? -0.5 * $x : -$axis}]

        # place them
        set lower $y
        set upper [expr {$y + $span}]
        set rowwells {}
        foreach pl $placed {
            lassign $pl x it
            set x [expr {$x + $shift}]
            lappend ::placedlog [list $name $x $it]
            if {[lindex $it 0] eq "tap"} {
                lassign $it - net wd
                set cell [tap_cell [expr {$net eq "VDD" ? "p" : "n"}] $wd $tapheight]
                if {$orient eq "u"} { set ty $lower } else { set ty [expr {$upper - $tapheight}] }
                put_cell $cell $x $ty
                if {$orient eq "u"} { term $net $r ^ [expr {$x + 0.5 * $wd}] $lower } else { term $net [expr {$r + 1}] _ [expr {$x + 0.5 * $wd}] $upper }
                lappend ::drawn [list $net m1 [expr {$x + 0.5 * $wd - 0.115}] $ty [expr {$x + 0.5 * $wd + 0.115}] [expr {$ty + $tapheight}]]
                if {$net eq "VDD"} { lappend rowwells [list $x $ty [expr {$x + $wd}] [expr {$ty + $tapheight}]] }
                continue
            }
            lassign $it - s nets kind
            set ox [expr {$x - [dict get $s xlo]}]
            if {$orient eq "u"} { set oy [expr {$lower - [dict get $s dlo]}] } else { set oy [expr {$upper - [dict get $s dhi]}] }
            put_cell [dict get $s cell] $ox $oy
            strip_terms $s $nets $orient $r $ox $oy
            # the generator's own well reaches over the gate contacts too
            if {$kind eq "p"} {
                set ylo [expr {min([dict get $s dlo], [dict get $s plo]) + $oy - 0.1}]
                set yhi [expr {max([dict get $s dhi], [dict get $s phi]) + $oy + 0.1}]
                lappend rowwells [list $x $ylo [expr {$x + [dict get $s xhi] - [dict get $s xlo]}] $yhi]
            }
        }
        add_wells $rowwells
        lappend ::rowinfo [list $name $orient $lower $upper]
        set y $upper
        incr r
    }
    dict set ::chbase $r $y
    set ::top_y [expr {$y + [channel_height $r]}]
}

# N-wells: 0.3 around each p strip and n-tap, merged where two would stand closer than the well spacing
proc add_wells {rects} {
    set merged {}
    foreach rc [lsort -real -index 0 $rects] {
        lassign $rc x1 y1 x2 y2
        set x1 [expr {$x1 - 0.3}]; set y1 [expr {$y1 - 0.3}]; set x2 [expr {$x2 + 0.3}]; set y2 [expr {$y2 + 0.3}]
        if {[llength $merged] > 0 && $x1 - [lindex $merged end 2] < 1.3} {
            lassign [lindex $merged end] a1 b1 a2 b2
            lset merged end [list $a1 [expr {min($b1, $y1)}] [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
        } else { lappend merged [list $x1 $y1 $x2 $y2] }
    }
    lappend ::wells {*}$merged
}
proc draw_wells {} {
    foreach w $::wells { paint_rect nwell {*}$w }
    # wells of neighbouring rows facing each other across a channel are joined through it
    foreach a $::wells {
        foreach b $::wells {
            lassign $a ax1 ay1 ax2 ay2
            lassign $b bx1 by1 bx2 by2
            if {$by1 > $ay2 && $by1 - $ay2 < 1.3 && min($ax2, $bx2) > max($ax1, $bx1)} {
                paint_rect nwell [expr {max($ax1, $bx1)}] $ay2 [expr {min($ax2, $bx2)}] $by1
            }
        }
    }
}

# A strip's contacts as terminals; adjacent fingers on one gate net are joined by an m1 bar over their pads,
# and a diffusion between two gates of its own net is tied to them (diodes, dummies)
proc strip_terms {s nets orient r ox oy} {
    if {$orient eq "u"} { set sdch $r; set gch [expr {$r + 1}]; set sdside ^; set gside _ } else { set sdch [expr {$r + 1}]; set gch $r; set sdside _; set gside ^ }
    set sd [dict get $s sd]
    set gates [dict get $s gates]
    set plo [expr {[dict get $s plo] + $oy}]; set phi [expr {[dict get $s phi] + $oy}]
    set dlo [expr {[dict get $s dlo] + $oy}]; set dhi [expr {[dict get $s dhi] + $oy}]
    set nf [llength $gates]

    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {[lindex $gates $k 0] + $ox}]
        lappend ::drawn [list [lindex $nets [expr {2 * $k + 1}]] m1 [expr {$xg - 0.145}] $plo [expr {$xg + 0.145}] $phi]
    }
    set cover [dict get $s cover]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {[lindex $sd $k 0] + $ox}]
        set net [lindex $nets [expr {2 * $k}]]
        if {$cover == 0} {
            lappend ::drawn [list $net m1 [expr {$xs - 0.115}] $dlo [expr {$xs + 0.115}] $dhi]
        } elseif {$orient eq "u"} {
            contact_end $net $xs [expr {$dlo + 0.06}] [expr {$dlo + 0.06 + $cover}]
        } else {
            contact_end $net $xs [expr {$dhi - 0.06 - $cover}] [expr {$dhi - 0.06}]
        }
    }

    # gate groups
    set k 0
    while {$k < $nf} {
        set net [lindex $nets [expr {2 * $k + 1}]]
        set j $k
        while {$j + 1 < $nf && [lindex $nets [expr {2 * $j + 3}]] eq $net} { incr j }
        set xa [expr {[lindex $gates $k 0] + $ox}]; set xb [expr {[lindex $gates $j 0] + $ox}]
        if {$j > $k} { net_rect $net m1 [expr {$xa - 0.145}] $plo [expr {$xb + 0.145}] $phi }
        if {($j - $k) % 2 == 0} { set xm [expr {[lindex $gates [expr {($k + $j) / 2}] 0] + $ox}] } else { set xm [expr {0.5 * ($xa + $xb)}] }
        term $net $gch $gside $xm [expr {$orient eq "u" ? $phi : $plo}] [dict get $s cell]
        set k [expr {$j + 1}]
    }

    # diffusion contacts
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $nets [expr {2 * $k}]]
        set xs [expr {[lindex $sd $k 0] + $ox}]
        set left [expr {$k > 0 ? [lindex $nets [expr {2 * $k - 1}]] : $net}]
        set right [expr {$k < $nf ? [lindex $nets [expr {2 * $k + 1}]] : $net}]
        if {$left eq $net && $right eq $net} {
            set xa [expr {$k > 0 ? [lindex $gates [expr {$k - 1}] 0] + $ox : $xs}]
            set xb [expr {$k < $nf ? [lindex $gates $k 0] + $ox : $xs}]
            if {$orient eq "u"} { net_rect $net m1 [expr {$xs - 0.115}] [expr {$dhi - 0.05}] [expr {$xs + 0.115}] [expr {$plo + 0.05}] } else {
                net_rect $net m1 [expr {$xs - 0.115}] [expr {$phi - 0.05}] [expr {$xs + 0.115}] [expr {$dlo + 0.05}] }
            if {$cover > 0} {
                if {$orient eq "u"} { contact_end $net $xs [expr {$dhi - 0.56}] [expr {$dhi - 0.06}] } else { contact_end $net $xs [expr {$dlo + 0.06}] [expr {$dlo + 0.56}] }
            }
            net_rect $net m1 [expr {$xa - 0.115}] $plo [expr {$xb + 0.115}] $phi
            lappend ::tied [list $net $sdch$sdside $gch$gside [dict get $s cell]]
        }
        term $net $sdch $sdside $xs [expr {$orient eq "u" ? $dlo + 0.3 : $dhi - 0.3}] [dict get $s cell]
    }
}

# Risers from every contact to its net's track, then the tracks themselves
proc draw_channels {} {
    set counts [dict create]
    foreach t $::terms { dict incr counts [lindex $t 0] }
    set ::extent [dict create]
    set ::missing {}
    set ::vias [dict create]
    foreach t $::terms {
        lassign $t net c side x y strip
        set key [track_key $c $net $side]
        if {$key eq ""} {
            if {[dict get $counts $net] > 1 && ![tied $net $c$side $strip]} { lappend ::missing "$net in channel $c$side at x [ongrid $x]" }
            continue
        }
        set ty [track_y $c $key]
        net_rect $net m1 [expr {$x - 0.115}] [expr {min($y, $ty)}] [expr {$x + 0.115}] [expr {max($y, $ty)}]
        # two vias on one track must coincide or stand clear of each other, else their pads leave a notch
        foreach v [dict get [dict merge [dict create "$c $key" {}] $::vias] "$c $key"] {
            if {abs($v - $x) > 0.255 && abs($v - $x) < 0.4} { lappend ::missing "$net: vias at x [ongrid $v] and [ongrid $x] in channel $c too close" }
        }
        dict lappend ::vias "$c $key" $x
        via1 $net $x $ty
        extend $c $key $x
    }
}
# a contact with no track is joined within its strip when a diffusion of its net is tied to its gates there
proc tied {net c strip} {
    foreach t $::tied { if {[lindex $t 0] eq $net && $c in [lrange $t 1 2] && [lindex $t 3] eq $strip} { return 1 } }
    return 0
}
proc extend {c k x} {
    set key "$c $k"
    if {[dict exists $::extent $key]} {
        lassign [dict get $::extent $key] a b
        dict set ::extent $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else { dict set ::extent $key [list $x $x] }
}
proc draw_tracks {} {
    foreach r $::reach {
        lassign $r c k x1 x2
        if {![dict exists $::extent "$c $k"]} { error "reach of $k in channel $c: no such track drawn" }
        extend $c $k $x1
        extend $c $k $x2
    }
    dict for {key span} $::extent {
        lassign $key c k
        lassign $span a b
        set ty [track_y $c $k]
        net_rect [key_net $k] m2 [expr {$a - 0.16}] [expr {$ty - 0.13}] [expr {$b + 0.16}] [expr {$ty + 0.13}]
    }
}

# Spines: {net x channels} in m3, with a via2 on each channel's track; a channel may carry the suffix of its
# table's key (1^ for NET^ in channel 1)
proc spine_key {net ch} {
    if {[regexp {^(\d+)([\^_]?)$} $ch -> c side]} { return [list $c $net$side] }
    error "spine of $net: bad channel $ch"
}
proc draw_spines {} {
    foreach sp $::spines {
        lassign $sp net x chans
        set ys {}
        foreach ch $chans {
            lassign [spine_key $net $ch] c k
            set ty [track_y $c $k]
            lappend ys $ty
            via2 $net $x $ty
            extend $c $k $x
        }
        net_rect $net m3 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.17}] [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
    }
}

# Capacitors: each drawn by the generator in a cell of its own and placed with its bottom plate 0.3 above
# the top channel; the plates' extents are read back from the cell
proc bbox {rects} {
    set xs {}; set ys {}
    foreach r $rects { lassign $r - x1 y1 x2 y2; lappend xs $x1 $x2; lappend ys $y1 $y2 }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}
proc mirror_box {b m cx y0} {
    lassign $b x1 y1 x2 y2
    if {$m eq "h"} { return [list [expr {$cx - $x2}] [expr {$y0 + $y1}] [expr {$cx - $x1}] [expr {$y0 + $y2}]] }
    return [list [expr {$cx + $x1}] [expr {$y0 + $y1}] [expr {$cx + $x2}] [expr {$y0 + $y2}]]
}
proc build_caps {} {
    set ::capgeo [dict create]
    set nets {CINTP {INTP VSS} CKP {INTP RST} CKN {INTN RST} CINTN {INTN VSS}}
    foreach c $::caps {
        lassign $c name w l cx m
        set cell "mt_summer_c[incr ::stripcount]"
        load $cell
        box values 0 0 0 0
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
        save $cell
        load $::top
        set rects [magrects $cell.mag {metal3 metal4 mimcapcontact}]
        set plate [bbox [lsearch -all -inline -index 0 $rects metal3]]
        set contact [bbox [lsearch -all -inline -index 0 $rects mimcapcontact]]
        set y0 [expr {$::top_y + 1.4 - [lindex $plate 1]}]
        box values 0 0 0 0
        if {$m eq "h"} { getcell $cell h child 0 0 parent [ongrid $cx]um [ongrid $y0]um } else { put_cell $cell $cx $y0 }
        lassign [dict get $nets $name] topnet botnet
        set plate [mirror_box $plate $m $cx $y0]
        set contact [mirror_box $contact $m $cx $y0]
        dict set ::capgeo $name [list $plate $contact]
        lappend ::drawn [list $botnet m3 {*}$plate]
        # metal4: the top plate over its contacts, and the bottom plate's own strip beside it
        foreach r [lsearch -all -inline -index 0 $rects metal4] {
            set b [mirror_box [lrange $r 1 4] $m $cx $y0]
            lassign $b x1 - x2 -
            set net [expr {$x1 >= [lindex $contact 0] - 0.01 && $x2 <= [lindex $contact 2] + 0.01 ? $topnet : $botnet}]
            lappend ::drawn [list $net m4 {*}$b]
        }
    }
}
proc draw_drops {} {
    set c [expr {[llength $::rows] / 3}]
    foreach d $::drops {
        lassign $d net cap plate x
        lassign [dict get $::capgeo $cap] pbox cbox
        set key [track_key $c $net ""]
        set ty [track_y $c $key]
        extend $c $key $x
        via2 $net $x $ty
        if {$plate eq "top"} {
            via3 $net $x $ty
            net_rect $net m3 [expr {$x - 0.17}] [expr {$ty - 0.4}] [expr {$x + 0.17}] [expr {$ty + 0.4}]
            net_rect $net m4 [expr {$x - 0.165}] [expr {$ty - 0.165}] [expr {$x + 0.165}] [expr {[lindex $cbox 1] + 0.3}]
        } else {
            net_rect $net m3 [expr {$x - 0.17}] [expr {$ty - 0.17}] [expr {$x + 0.17}] [expr {[lindex $pbox 1] + 0.2}]
        }
    }
}

# Labels on each port's and named net's longest track
proc draw_labels {} {
    foreach {list isport} [list $::ports 1 $::internal 0] {
        foreach net $list {
            set best ""; set len -1
            dict for {key span} $::extent {
                lassign $key c k
                if {[key_net $k] ne $net} continue
                lassign $span a b
                if {$b - $a > $len} { set len [expr {$b - $a}]; set best [list $c $k [expr {0.5 * ($a + $b)}]] }
            }
            if {$best eq ""} { error "no track to label $net" }
            lassign $best c k x
            label_net $net m2 $x [track_y $c $k] $isport
        }
    }
}

# Checks of the data, not of the rules: every net in one piece, and no two nets' wires closer than their
# metal's spacing
proc uf_find {k} {
    while {[dict get $::parent $k] ne $k} { set k [dict get $::parent $k] }
    return $k
}
proc join_keys {a b} {
    foreach k [list $a $b] { if {![dict exists $::parent $k]} { dict set ::parent $k $k } }
    dict set ::parent [uf_find $a] [uf_find $b]
}
proc check_nets {} {
    set ::parent [dict create]
    dict for {key span} $::extent {
        lassign $key c k
        join_keys "[key_net $k]/$c/$k" "[key_net $k]/$c/$k"
    }
    foreach sp $::spines {
        lassign $sp net x chans
        set first [spine_key $net [lindex $chans 0]]
        foreach ch $chans {
            set this [spine_key $net $ch]
            join_keys "$net/[join $first /]" "$net/[join $this /]"
        }
    }
    foreach t $::tied {
        lassign $t net a b
        set ka [track_key [string trimright $a ^_] $net [string index $a end]]
        set kb [track_key [string trimright $b ^_] $net [string index $b end]]
        if {$ka ne "" && $kb ne ""} { join_keys "$net/[string trimright $a ^_]/$ka" "$net/[string trimright $b ^_]/$kb" }
    }
    set pieces [dict create]
    foreach k [dict keys $::parent] { dict set pieces [lindex [split $k /] 0] [uf_find $k] 1 }
    set errors $::missing
    dict for {net roots} $pieces {
        if {[dict size $roots] > 1} { lappend errors "$net in [dict size $roots] pieces: [lsort [dict keys $::parent $net/*]]" }
    }
    return $errors
}
proc check_spacing {} {
    set space {m1 0.14 m2 0.14 m3 0.3 m4 0.3}
    set bins [dict create]
    set errors {}
    foreach w $::drawn {
        lassign $w net layer x1 y1 x2 y2
        set s [dict get $space $layer]
        for {set b [expr {int(floor(($x1 - $s) / 2.0))}]} {$b <= int(floor(($x2 + $s) / 2.0))} {incr b} {
            if {[dict exists $bins "$layer $b"]} {
                foreach o [dict get $bins "$layer $b"] {
                    lassign $o onet - ox1 oy1 ox2 oy2
                    set dx [expr {max($ox1 - $x2, $x1 - $ox2)}]
                    set dy [expr {max($oy1 - $y2, $y1 - $oy2)}]
                    if {$onet eq $net} continue
                    if {$dx < $s - 1e-6 && $dy < $s - 1e-6} {
                        set e "$layer: $net and $onet near ([ongrid $x1], [ongrid $y1])"
                        if {[lsearch -exact $errors $e] < 0} { lappend errors $e }
                    }
                }
            }
        }
        for {set b [expr {int(floor($x1 / 2.0))}]} {$b <= int(floor($x2 / 2.0))} {incr b} { dict lappend bins "$layer $b" $w }
    }
    return $errors
}

proc label_net {net layer x y {port 0}} {
    box values [ongrid [expr {$x - 0.05}]]um [ongrid [expr {$y - 0.05}]]um [ongrid [expr {$x + 0.05}]]um [ongrid [expr {$y + 0.05}]]um
    label $net c $layer
    if {$port} { port make }
}

# Main
proc main {} {
    set ::top mt_summer_h
    set ::root [pwd]
    file delete -force build/layout/mag
    file mkdir build/layout/mag
    cd build/layout/mag
    set ::tied {}
    set ::placedlog {}
    drc off
    snap internal
    load $::top
    build_rows
    build_caps

    # every contact by channel, for writing the track tables
    set fd [open $::root/build/layout/terminals.txt w]
    set report [dict create]
    foreach t $::terms { lassign $t net c side x y; dict lappend report "$c $net$side" [format %.2f $x] }
    foreach k [lsort -dictionary [dict keys $report]] { puts $fd "$k : [lsort -real [dict get $report $k]]" }
    close $fd
    # every strip and tap by row with its extent in x, for checking the mirror about the axis
    set fd [open $::root/build/layout/strips.txt w]
    foreach p $::placedlog {
        lassign $p row x it
        if {[lindex $it 0] eq "tap"} { puts $fd "$row [format %.2f $x] tap [lrange $it 1 end]" } else {
            set s [lindex $it 1]
            puts $fd "$row [format %.2f $x] [format %.2f [expr {$x + [dict get $s xhi] - [dict get $s xlo]}]] [lindex $it 3] [lindex $it 2]"
        }
    }
    close $fd

    draw_channels
    draw_spines
    draw_drops
    draw_tracks
    draw_wells
    set problems [concat [check_nets] [check_spacing]]
    foreach p $problems { puts "layout: $p" }

    # the generator's cells flattened into one, so that every check sees the wiring over the devices
    load $::top
    select top cell
    flatten mt_summer
    load mt_summer
    draw_labels
    save mt_summer
    gds write $::root/build/layout/mt_summer.gds
    return [llength $problems]
}

# a failure of the script, or a fault in its data, exits non-zero
if {[catch {main} result]} {
    puts "layout: $::errorInfo"
    exit 1
}
if {$result > 0} {
    puts "layout: $result problems"
    exit 1
}
quit -noprompt

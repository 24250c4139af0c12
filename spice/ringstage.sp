* ring stage: stacked main inverter and 15 tristate legs for the coarse bands
.subckt ringstage in out en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 vdd vss

* main inverter
* Stacked like the legs, so the band ratios hold over corners and the channel is long
* for flicker noise. Its 320 fins let every leg round to whole fins within 1.035 to 1.065.
Nmp0 mp in vdd vdd pmos_rvt nfin=320 $ D0, band 0 near 4.4 GHz with the bank
Nmp1 out in mp vdd pmos_rvt nfin=320 $ stack partner of Nmp0
Nmn1 out in mn vss nmos_rvt nfin=320 $ stack partner of Nmn0
Nmn0 mn in vss vss nmos_rvt nfin=320 $ D0, band 0 near 4.4 GHz with the bank
Cmp mp vss {cwire}
Cmn mn vss {cwire}

* tristate legs
* Leg k adds D0 (r - 1) r^(k-1) with r = 1.05, at 1.116 main-inverter fins per leg fin.
* The enable devices sit at the rails, so a leg loads in and out alike whether on or off
* and the fine span stays the same in every band.

* en0: step 1.049
Nbp0 enb0 en0 vdd vdd pmos_rvt nfin=1 $ static complement, smallest
Nbn0 enb0 en0 vss vss nmos_rvt nfin=1 $ static complement, smallest
Nsp0 pm0 enb0 vdd vdd pmos_rvt nfin=14 $ same fins as its input device
Nip0 out in pm0 vdd pmos_rvt nfin=14 $ leg 1, round(D0 0.05 1.05^0 / 1.116)
Nin0 out in nm0 vss nmos_rvt nfin=14 $ leg 1, round(D0 0.05 1.05^0 / 1.116)
Nsn0 nm0 en0 vss vss nmos_rvt nfin=14 $ same fins as its input device
Cb0 enb0 vss {cwire}
Cp0 pm0 vss {cwire}
Cn0 nm0 vss {cwire}

* en1: step 1.050
Nbp1 enb1 en1 vdd vdd pmos_rvt nfin=1 $ static complement, smallest
Nbn1 enb1 en1 vss vss nmos_rvt nfin=1 $ static complement, smallest
Nsp1 pm1 enb1 vdd vdd pmos_rvt nfin=15 $ same fins as its input device
Nip1 out in pm1 vdd pmos_rvt nfin=15 $ leg 2, round(D0 0.05 1.05^1 / 1.116)
Nin1 out in nm1 vss nmos_rvt nfin=15 $ leg 2, round(D0 0.05 1.05^1 / 1.116)
Nsn1 nm1 en1 vss vss nmos_rvt nfin=15 $ same fins as its input device
Cb1 enb1 vss {cwire}
Cp1 pm1 vss {cwire}
Cn1 nm1 vss {cwire}

* en2: step 1.051
Nbp2 enb2 en2 vdd vdd pmos_rvt nfin=1 $ static complement, smallest
Nbn2 enb2 en2 vss vss nmos_rvt nfin=1 $ static complement, smallest
Nsp2 pm2 enb2 vdd vdd pmos_rvt nfin=16 $ same fins as its input device
Nip2 out in pm2 vdd pmos_rvt nfin=16 $ leg 3, round(D0 0.05 1.05^2 / 1.116)
Nin2 out in nm2 vss nmos_rvt nfin=16 $ leg 3, round(D0 0.05 1.05^2 / 1.116)
Nsn2 nm2 en2 vss vss nmos_rvt nfin=16 $ same fins as its input device
Cb2 enb2 vss {cwire}
Cp2 pm2 vss {cwire}
Cn2 nm2 vss {cwire}

* en3: step 1.051
Nbp3 enb3 en3 vdd vdd pmos_rvt nfin=1 $ static complement, smallest
Nbn3 enb3 en3 vss vss nmos_rvt nfin=1 $ static complement, smallest
Nsp3 pm3 enb3 vdd vdd pmos_rvt nfin=17 $ same fins as its input device
Nip3 out in pm3 vdd pmos_rvt nfin=17 $ leg 4, round(D0 0.05 1.05^3 / 1.116)
Nin3 out in nm3 vss nmos_rvt nfin=17 $ leg 4, round(D0 0.05 1.05^3 / 1.116)
Nsn3 nm3 en3 vss vss nmos_rvt nfin=17 $ same fins as its input device
Cb3 enb3 vss {cwire}
Cp3 pm3 vss {cwire}
Cn3 nm3 vss {cwire}

* en4: step 1.049
Nbp4 enb4 en4 vdd vdd pmos_rvt nfin=1 $ static complement, smallest
Nbn4 enb4 en4 vss vss nmos_rvt nfin=1 $ static complement, smallest
Nsp4 pm4 enb4 vdd vdd pmos_rvt nfin=17 $ same fins as its input device
Nip4 out in pm4 vdd pmos_rvt nfin=17 $ leg 5, round(D0 0.05 1.05^4 / 1.116)
Nin4 out in nm4 vss nmos_rvt nfin=17 $ leg 5, round(D0 0.05 1.05^4 / 1.116)
Nsn4 nm4 en4 vss vss nmos_rvt nfin=17 $ same fins as its input device
Cb4 enb4 vss {cwire}
Cp4 pm4 vss {cwire}
Cn4 nm4 vss {cwire}

* en5: step 1.052
Nbp5 enb5 en5 vdd vdd pmos_rvt nfin=1 $ static complement, smallest
Nbn5 enb5 en5 vss vss nmos_rvt nfin=1 $ static complement, smallest
Nsp5 pm5 enb5 vdd vdd pmos_rvt nfin=19 $ same fins as its input device
Nip5 out in pm5 vdd pmos_rvt nfin=19 $ leg 6, round(D0 0.05 1.05^5 / 1.116)
Nin5 out in nm5 vss nmos_rvt nfin=19 $ leg 6, round(D0 0.05 1.05^5 / 1.116)
Nsn5 nm5 en5 vss vss nmos_rvt nfin=19 $ same fins as its input device
Cb5 enb5 vss {cwire}
Cp5 pm5 vss {cwire}
Cn5 nm5 vss {cwire}

* en6: step 1.049
Nbp6 enb6 en6 vdd vdd pmos_rvt nfin=1 $ static complement, smallest
Nbn6 enb6 en6 vss vss nmos_rvt nfin=1 $ static complement, smallest
Nsp6 pm6 enb6 vdd vdd pmos_rvt nfin=19 $ same fins as its input device
Nip6 out in pm6 vdd pmos_rvt nfin=19 $ leg 7, round(D0 0.05 1.05^6 / 1.116)
Nin6 out in nm6 vss nmos_rvt nfin=19 $ leg 7, round(D0 0.05 1.05^6 / 1.116)
Nsn6 nm6 en6 vss vss nmos_rvt nfin=19 $ same fins as its input device
Cb6 enb6 vss {cwire}
Cp6 pm6 vss {cwire}
Cn6 nm6 vss {cwire}

* en7: step 1.050
Nbp7 enb7 en7 vdd vdd pmos_rvt nfin=1 $ static complement, smallest
Nbn7 enb7 en7 vss vss nmos_rvt nfin=1 $ static complement, smallest
Nsp7 pm7 enb7 vdd vdd pmos_rvt nfin=20 $ same fins as its input device
Nip7 out in pm7 vdd pmos_rvt nfin=20 $ leg 8, round(D0 0.05 1.05^7 / 1.116)
Nin7 out in nm7 vss nmos_rvt nfin=20 $ leg 8, round(D0 0.05 1.05^7 / 1.116)
Nsn7 nm7 en7 vss vss nmos_rvt nfin=20 $ same fins as its input device
Cb7 enb7 vss {cwire}
Cp7 pm7 vss {cwire}
Cn7 nm7 vss {cwire}

* en8: step 1.050
Nbp8 enb8 en8 vdd vdd pmos_rvt nfin=1 $ static complement, smallest
Nbn8 enb8 en8 vss vss nmos_rvt nfin=1 $ static complement, smallest
Nsp8 pm8 enb8 vdd vdd pmos_rvt nfin=21 $ same fins as its input device
Nip8 out in pm8 vdd pmos_rvt nfin=21 $ leg 9, round(D0 0.05 1.05^8 / 1.116)
Nin8 out in nm8 vss nmos_rvt nfin=21 $ leg 9, round(D0 0.05 1.05^8 / 1.116)
Nsn8 nm8 en8 vss vss nmos_rvt nfin=21 $ same fins as its input device
Cb8 enb8 vss {cwire}
Cp8 pm8 vss {cwire}
Cn8 nm8 vss {cwire}

* en9: step 1.049
Nbp9 enb9 en9 vdd vdd pmos_rvt nfin=1 $ static complement, smallest
Nbn9 enb9 en9 vss vss nmos_rvt nfin=1 $ static complement, smallest
Nsp9 pm9 enb9 vdd vdd pmos_rvt nfin=22 $ same fins as its input device
Nip9 out in pm9 vdd pmos_rvt nfin=22 $ leg 10, round(D0 0.05 1.05^9 / 1.116)
Nin9 out in nm9 vss nmos_rvt nfin=22 $ leg 10, round(D0 0.05 1.05^9 / 1.116)
Nsn9 nm9 en9 vss vss nmos_rvt nfin=22 $ same fins as its input device
Cb9 enb9 vss {cwire}
Cp9 pm9 vss {cwire}
Cn9 nm9 vss {cwire}

* en10: step 1.051
Nbp10 enb10 en10 vdd vdd pmos_rvt nfin=1 $ static complement, smallest
Nbn10 enb10 en10 vss vss nmos_rvt nfin=1 $ static complement, smallest
Nsp10 pm10 enb10 vdd vdd pmos_rvt nfin=24 $ same fins as its input device
Nip10 out in pm10 vdd pmos_rvt nfin=24 $ leg 11, round(D0 0.05 1.05^10 / 1.116)
Nin10 out in nm10 vss nmos_rvt nfin=24 $ leg 11, round(D0 0.05 1.05^10 / 1.116)
Nsn10 nm10 en10 vss vss nmos_rvt nfin=24 $ same fins as its input device
Cb10 enb10 vss {cwire}
Cp10 pm10 vss {cwire}
Cn10 nm10 vss {cwire}

* en11: step 1.049
Nbp11 enb11 en11 vdd vdd pmos_rvt nfin=1 $ static complement, smallest
Nbn11 enb11 en11 vss vss nmos_rvt nfin=1 $ static complement, smallest
Nsp11 pm11 enb11 vdd vdd pmos_rvt nfin=24 $ same fins as its input device
Nip11 out in pm11 vdd pmos_rvt nfin=24 $ leg 12, round(D0 0.05 1.05^11 / 1.116)
Nin11 out in nm11 vss nmos_rvt nfin=24 $ leg 12, round(D0 0.05 1.05^11 / 1.116)
Nsn11 nm11 en11 vss vss nmos_rvt nfin=24 $ same fins as its input device
Cb11 enb11 vss {cwire}
Cp11 pm11 vss {cwire}
Cn11 nm11 vss {cwire}

* en12: step 1.051
Nbp12 enb12 en12 vdd vdd pmos_rvt nfin=1 $ static complement, smallest
Nbn12 enb12 en12 vss vss nmos_rvt nfin=1 $ static complement, smallest
Nsp12 pm12 enb12 vdd vdd pmos_rvt nfin=26 $ same fins as its input device
Nip12 out in pm12 vdd pmos_rvt nfin=26 $ leg 13, round(D0 0.05 1.05^12 / 1.116)
Nin12 out in nm12 vss nmos_rvt nfin=26 $ leg 13, round(D0 0.05 1.05^12 / 1.116)
Nsn12 nm12 en12 vss vss nmos_rvt nfin=26 $ same fins as its input device
Cb12 enb12 vss {cwire}
Cp12 pm12 vss {cwire}
Cn12 nm12 vss {cwire}

* en13: step 1.050
Nbp13 enb13 en13 vdd vdd pmos_rvt nfin=1 $ static complement, smallest
Nbn13 enb13 en13 vss vss nmos_rvt nfin=1 $ static complement, smallest
Nsp13 pm13 enb13 vdd vdd pmos_rvt nfin=27 $ same fins as its input device
Nip13 out in pm13 vdd pmos_rvt nfin=27 $ leg 14, round(D0 0.05 1.05^13 / 1.116)
Nin13 out in nm13 vss nmos_rvt nfin=27 $ leg 14, round(D0 0.05 1.05^13 / 1.116)
Nsn13 nm13 en13 vss vss nmos_rvt nfin=27 $ same fins as its input device
Cb13 enb13 vss {cwire}
Cp13 pm13 vss {cwire}
Cn13 nm13 vss {cwire}

* en14: step 1.049
Nbp14 enb14 en14 vdd vdd pmos_rvt nfin=1 $ static complement, smallest
Nbn14 enb14 en14 vss vss nmos_rvt nfin=1 $ static complement, smallest
Nsp14 pm14 enb14 vdd vdd pmos_rvt nfin=28 $ same fins as its input device
Nip14 out in pm14 vdd pmos_rvt nfin=28 $ leg 15, round(D0 0.05 1.05^14 / 1.116)
Nin14 out in nm14 vss nmos_rvt nfin=28 $ leg 15, round(D0 0.05 1.05^14 / 1.116)
Nsn14 nm14 en14 vss vss nmos_rvt nfin=28 $ same fins as its input device
Cb14 enb14 vss {cwire}
Cp14 pm14 vss {cwire}
Cn14 nm14 vss {cwire}

.ends

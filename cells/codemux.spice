* f0 code selector, code pins when sel is 0 and the loop's code when sel is 1

.subckt codemux pin0 pin1 pin2 pin3 pin4 pin5 pin6 pin7 pin8 loop0 loop1 loop2 loop3 loop4 loop5 loop6 loop7 loop8 sel dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 vdd vss

* select phases
xseln seln sel vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xselp seln sel vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xselbufn selbuf seln vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xselbufp selbuf seln vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit 0
xaoi0an dacn0 pin0 aoi0a vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi0as aoi0a seln vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi0bn dacn0 loop0 aoi0b vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi0bs aoi0b selbuf vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi0ap aoi0p pin0 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi0as2 aoi0p seln vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi0bp dacn0 loop0 aoi0p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi0bs2 dacn0 selbuf aoi0p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout0n dac0 dacn0 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout0p dac0 dacn0 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 1
xaoi1an dacn1 pin1 aoi1a vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi1as aoi1a seln vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi1bn dacn1 loop1 aoi1b vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi1bs aoi1b selbuf vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi1ap aoi1p pin1 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi1as2 aoi1p seln vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi1bp dacn1 loop1 aoi1p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi1bs2 dacn1 selbuf aoi1p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout1n dac1 dacn1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout1p dac1 dacn1 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 2
xaoi2an dacn2 pin2 aoi2a vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi2as aoi2a seln vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi2bn dacn2 loop2 aoi2b vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi2bs aoi2b selbuf vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi2ap aoi2p pin2 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi2as2 aoi2p seln vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi2bp dacn2 loop2 aoi2p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi2bs2 dacn2 selbuf aoi2p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout2n dac2 dacn2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout2p dac2 dacn2 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 3
xaoi3an dacn3 pin3 aoi3a vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi3as aoi3a seln vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi3bn dacn3 loop3 aoi3b vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi3bs aoi3b selbuf vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi3ap aoi3p pin3 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi3as2 aoi3p seln vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi3bp dacn3 loop3 aoi3p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi3bs2 dacn3 selbuf aoi3p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout3n dac3 dacn3 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout3p dac3 dacn3 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 4
xaoi4an dacn4 pin4 aoi4a vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi4as aoi4a seln vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi4bn dacn4 loop4 aoi4b vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi4bs aoi4b selbuf vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi4ap aoi4p pin4 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi4as2 aoi4p seln vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi4bp dacn4 loop4 aoi4p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi4bs2 dacn4 selbuf aoi4p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout4n dac4 dacn4 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout4p dac4 dacn4 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 5
xaoi5an dacn5 pin5 aoi5a vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi5as aoi5a seln vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi5bn dacn5 loop5 aoi5b vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi5bs aoi5b selbuf vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi5ap aoi5p pin5 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi5as2 aoi5p seln vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi5bp dacn5 loop5 aoi5p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi5bs2 dacn5 selbuf aoi5p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout5n dac5 dacn5 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout5p dac5 dacn5 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 6
xaoi6an dacn6 pin6 aoi6a vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi6as aoi6a seln vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi6bn dacn6 loop6 aoi6b vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi6bs aoi6b selbuf vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi6ap aoi6p pin6 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi6as2 aoi6p seln vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi6bp dacn6 loop6 aoi6p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi6bs2 dacn6 selbuf aoi6p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout6n dac6 dacn6 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout6p dac6 dacn6 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 7
xaoi7an dacn7 pin7 aoi7a vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi7as aoi7a seln vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi7bn dacn7 loop7 aoi7b vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi7bs aoi7b selbuf vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi7ap aoi7p pin7 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi7as2 aoi7p seln vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi7bp dacn7 loop7 aoi7p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi7bs2 dacn7 selbuf aoi7p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout7n dac7 dacn7 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout7p dac7 dacn7 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 8
xaoi8an dacn8 pin8 aoi8a vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi8as aoi8a seln vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi8bn dacn8 loop8 aoi8b vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi8bs aoi8b selbuf vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaoi8ap aoi8p pin8 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi8as2 aoi8p seln vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi8bp dacn8 loop8 aoi8p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaoi8bs2 dacn8 selbuf aoi8p vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout8n dac8 dacn8 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout8p dac8 dacn8 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load estimate
xcw_seln seln vss cparasitic c=10f
xcw_selbuf selbuf vss cparasitic c=10f
xcw_dacn0 dacn0 vss cparasitic c=2f
xcw_aoi0a aoi0a vss cparasitic c=1f
xcw_aoi0b aoi0b vss cparasitic c=1f
xcw_aoi0p aoi0p vss cparasitic c=1f
xcw_dacn1 dacn1 vss cparasitic c=2f
xcw_aoi1a aoi1a vss cparasitic c=1f
xcw_aoi1b aoi1b vss cparasitic c=1f
xcw_aoi1p aoi1p vss cparasitic c=1f
xcw_dacn2 dacn2 vss cparasitic c=2f
xcw_aoi2a aoi2a vss cparasitic c=1f
xcw_aoi2b aoi2b vss cparasitic c=1f
xcw_aoi2p aoi2p vss cparasitic c=1f
xcw_dacn3 dacn3 vss cparasitic c=2f
xcw_aoi3a aoi3a vss cparasitic c=1f
xcw_aoi3b aoi3b vss cparasitic c=1f
xcw_aoi3p aoi3p vss cparasitic c=1f
xcw_dacn4 dacn4 vss cparasitic c=2f
xcw_aoi4a aoi4a vss cparasitic c=1f
xcw_aoi4b aoi4b vss cparasitic c=1f
xcw_aoi4p aoi4p vss cparasitic c=1f
xcw_dacn5 dacn5 vss cparasitic c=2f
xcw_aoi5a aoi5a vss cparasitic c=1f
xcw_aoi5b aoi5b vss cparasitic c=1f
xcw_aoi5p aoi5p vss cparasitic c=1f
xcw_dacn6 dacn6 vss cparasitic c=2f
xcw_aoi6a aoi6a vss cparasitic c=1f
xcw_aoi6b aoi6b vss cparasitic c=1f
xcw_aoi6p aoi6p vss cparasitic c=1f
xcw_dacn7 dacn7 vss cparasitic c=2f
xcw_aoi7a aoi7a vss cparasitic c=1f
xcw_aoi7b aoi7b vss cparasitic c=1f
xcw_aoi7p aoi7p vss cparasitic c=1f
xcw_dacn8 dacn8 vss cparasitic c=2f
xcw_aoi8a aoi8a vss cparasitic c=1f
xcw_aoi8b aoi8b vss cparasitic c=1f
xcw_aoi8p aoi8p vss cparasitic c=1f

.ends codemux

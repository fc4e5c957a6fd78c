# The trim bench read the full scale at the wrong vramp0

In the clean-clone run of 4906162 the trim bench's real-load run gave a full scale 0.27 to 0.47% below the channel's own trim search at the same code: 0.9897 against 0.9933 V at tt (code 8), 1.0184 against 1.0232 V at slow_cold (code 15) and 0.9952 against 0.9979 V at fast_hot (code 1). At slow_cold that was enough for the trim bench to take code 15 where the channel took 14, so the spare code at the slow end was lost on the extracted ramp.

The trim decks held vramp0 at 0.41 V, and the channel's search ran at 0.44 V. The `benches/trim_load.sp` run of the slow_cold corner at code 14 with the extracted ramp gave 0.97979 V at vramp0 = 0.41 V and 0.98426 V at 0.44 V, against 0.9843 V from the channel's search at 0.44 V; slowing the en edge from 0.5 to 2 ns changed nothing (0.97979 V). vramp0 sets the OTA's virtual ground and with it the drain of the DAC's last stage, whose output resistance then moves the ramp current by 0.15% for 10 mV.

The channel is centred at 0.444 to 0.455 V (the conversion bench at the locked corners and the three mismatch samples), so the trim decks and the channel's trim search now run at 0.45 V, the middle of that range. What is left is under 0.1% of full scale. The runs were made by hand on the decks of the clean-clone run, at commit dffc83e, with the extracted ramp and its parallel units merged.

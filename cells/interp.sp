.subckt interp VSS S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N S8P S8N S9P S9N S10P S10N S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N
* the last section runs from F3 to F0 with its outputs swapped

* positive ring
xr0p S0P S1P VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr1p S1P S2P VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr2p S2P S3P VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr3p S3P S4P VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr4p S4P S5P VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr5p S5P S6P VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr6p S6P S7P VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr7p S7P S8P VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr8p S8P S9P VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr9p S9P S10P VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr10p S10P S11P VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr11p S11P S12P VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr12p S12P S13P VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr13p S13P S14P VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr14p S14P S15P VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr15p S15P S0N VSS sky130_fd_pr__res_high_po w=1.41 l=10.2

* negative ring
xr0n S0N S1N VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr1n S1N S2N VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr2n S2N S3N VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr3n S3N S4N VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr4n S4N S5N VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr5n S5N S6N VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr6n S6N S7N VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr7n S7N S8N VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr8n S8N S9N VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr9n S9N S10N VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr10n S10N S11N VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr11n S11N S12N VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr12n S12N S13N VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr13n S13N S14N VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr14n S14N S15N VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
xr15n S15N S0P VSS sky130_fd_pr__res_high_po w=1.41 l=10.2
.ends

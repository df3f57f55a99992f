# Model sweeps

The files here are written by `make model-sweeps`, which runs the `model` bench at the four corners and over 20 fixed-seed mismatch samples a corner and collects the runs with `model/collect_sweeps.tcl`. Every run is listed, and a run that failed keeps its row with its last message. Each file starts with its header line.

| File | Columns | Contents |
|---|---|---|
| `irr_band.csv` | `corner,f_mhz,irr_db` | the model's image rejection from 1.5 to 2.5 MHz in 10 kHz steps, with each corner's block parameters |
| `corners.csv` | one row a corner | the model's and the channel's centre frequency, gain and image rejection, the gain error, the band's lowest image rejection and the model's wake-up time |
| `irr_mismatch_band.csv` | `corner,sample,f_mhz,irr_db` | the model's image rejection across the band for each mismatch sample |
| `irr_mismatch.csv` | one row a sample | status, the model's and the channel's image rejection at their centres, the band's lowest, and the gain error between the two independent draws |

The image rejection at f is the wanted gain over the image gain at the same frequency, |H(+f)|/|H(−f)| for the complex response.

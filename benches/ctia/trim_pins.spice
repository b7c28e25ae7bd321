* TRIM3 to TRIM0 at the level of VDD or VSS from the param trim_code, and the temperature for the trim search
etrim3 trim3 0 vdd 0 {floor(trim_code / 8)}
etrim2 trim2 0 vdd 0 {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
etrim1 trim1 0 vdd 0 {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
etrim0 trim0 0 vdd 0 {trim_code - 2 * floor(trim_code / 2)}
btrim trim_temper 0 v=temper

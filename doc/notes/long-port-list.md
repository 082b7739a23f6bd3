# Long port lists lose the supply node

A string with 128 tap ports read all taps at 0 V in ngspice, and the first run of the logic harness read no code. With more than about 98 nodes on a subcircuit instance line, ngspice's parameter substitution rewrites a later node whose name is also a `.param` into the expression `{vdd}` or `{vddd}`, both of which every signoff deck defines. The string's top and the logic buffers' supply were then tied to new floating nodes, and nothing warned; `listing e` showed the `{vdd}` and `{vddd}` nodes. A six-node test deck reproduced it from 100 nodes on and not at 90.

Every long port list (res_string, the tap trees of trim_dac, interpolator, aldvern_core, aldvern_logic) therefore puts its supplies first, where the substitution does not reach them, and the whole-macro decks name their supply nodes analog_supply and logic_supply. A check of the string current catches a repeat in the DAC, since a floating top gives 0 uA.

# Bubble next to the thermometer transition

Two bubble cases of the logic bench first failed by one LSB. A 1 placed two stages above the last stage that reads 1, or a 0 on the stage just below it, makes a pattern such as 1101 or 1010 that a three-input majority reads one stage off, since either reading is as likely. The majority corrects a single 0 two or more stages below the last 1 and a single 1 three or more stages above it, and the bench now places its bubbles there. The ones count of an ambiguous pattern is still within one stage.
